* Flensar analog core, one channel
* Needs the leaf netlists (comparator, bootstrap_switch, short_switch, cdac_driver,
* clock_gen, vref_decap, cdac) and the sky130_fd_sc_hd standard cells.
*
* SUPPLY PINS
* Each analog block has its own supply pin, so that its current can be read on
* its own and a chip can route and decouple it apart from the others:
*   vdd_sw   bootstrap switches and the short switch
*   vdd_cmp  comparator with its trim array
*   vdd_clk  clock_gen
*   vdd_dac  the buffers that drive the DAC drivers' gates
*   vref     DAC drivers and the reference decap (the reference charge)
*   vddd     the standard-cell buffers on the controller's lines (logic supply)
* All but vref and vddd run at the analog supply; vss is common.

* DRIVER GROUPS
* One cdac_driver is sized for eight units, so larger bits repeat it
* (no m= on our own subcircuits, every copy stays a separate instance).
.subckt cdac_driver_x2 in out vref vss
xd1 in out vref vss cdac_driver
xd2 in out vref vss cdac_driver
.ends cdac_driver_x2

.subckt cdac_driver_x4 in out vref vss
xd1 in out vref vss cdac_driver_x2
xd2 in out vref vss cdac_driver_x2
.ends cdac_driver_x4

.subckt cdac_driver_x8 in out vref vss
xd1 in out vref vss cdac_driver_x4
xd2 in out vref vss cdac_driver_x4
.ends cdac_driver_x8

.subckt cdac_driver_x16 in out vref vss
xd1 in out vref vss cdac_driver_x8
xd2 in out vref vss cdac_driver_x8
.ends cdac_driver_x16

* ONE SIDE OF THE DAC
* a<k> is the vref half of bit k and falls when down<k> is high, b<k> is the
* ground half and rises when up<k> is high. The up lines pass an inverter,
* because cdac_driver inverts and the ground half must follow up<k>.
.subckt dac_side top vref down8 down7 down6 down5 down4 down3 down2 down1 up8 up7 up6 up5 up4 up3 up2 up1 lsb_down vdd vss
xc top vref vss a8 a7 a6 a5 a4 a3 a2 a1 b8 b7 b6 b5 b4 b3 b2 b1 a0 cdac

* buffers from the controller
* They drive the bottom-plate drivers' gates, so they run from the analog
* supply (the core's vdd_dac) and their power counts with the DAC's. Sized for
* the drivers of 14 fF units, 2.5 times the first array's.
xba8 down8 vss vss vdd vdd da8 sky130_fd_sc_hd__buf_8
xba7 down7 vss vss vdd vdd da7 sky130_fd_sc_hd__buf_8
xba6 down6 vss vss vdd vdd da6 sky130_fd_sc_hd__buf_4
xba5 down5 vss vss vdd vdd da5 sky130_fd_sc_hd__buf_4
xba4 down4 vss vss vdd vdd da4 sky130_fd_sc_hd__buf_4
xba3 down3 vss vss vdd vdd da3 sky130_fd_sc_hd__buf_4
xba2 down2 vss vss vdd vdd da2 sky130_fd_sc_hd__buf_4
xba1 down1 vss vss vdd vdd da1 sky130_fd_sc_hd__buf_4
xba0 lsb_down vss vss vdd vdd da0 sky130_fd_sc_hd__buf_2
xbb8 up8 vss vss vdd vdd db8 sky130_fd_sc_hd__inv_8
xbb7 up7 vss vss vdd vdd db7 sky130_fd_sc_hd__inv_8
xbb6 up6 vss vss vdd vdd db6 sky130_fd_sc_hd__inv_4
xbb5 up5 vss vss vdd vdd db5 sky130_fd_sc_hd__inv_4
xbb4 up4 vss vss vdd vdd db4 sky130_fd_sc_hd__inv_4
xbb3 up3 vss vss vdd vdd db3 sky130_fd_sc_hd__inv_4
xbb2 up2 vss vss vdd vdd db2 sky130_fd_sc_hd__inv_4
xbb1 up1 vss vss vdd vdd db1 sky130_fd_sc_hd__inv_4

* bottom-plate drivers, one unit driver per eight elements
xda8 da8 a8 vref vss cdac_driver_x16
xda7 da7 a7 vref vss cdac_driver_x8
xda6 da6 a6 vref vss cdac_driver_x4
xda5 da5 a5 vref vss cdac_driver_x2
xda4 da4 a4 vref vss cdac_driver
xda3 da3 a3 vref vss cdac_driver
xda2 da2 a2 vref vss cdac_driver
xda1 da1 a1 vref vss cdac_driver
xda0 da0 a0 vref vss cdac_driver
xdb8 db8 b8 vref vss cdac_driver_x16
xdb7 db7 b7 vref vss cdac_driver_x8
xdb6 db6 b6 vref vss cdac_driver_x4
xdb5 db5 b5 vref vss cdac_driver_x2
xdb4 db4 b4 vref vss cdac_driver
xdb3 db3 b3 vref vss cdac_driver
xdb2 db2 b2 vref vss cdac_driver
xdb1 db1 b1 vref vss cdac_driver
.ends dac_side

* FRONT END
* Everything of one channel but the DAC drivers: sampling, trim short, the
* reference pin, timing and the comparator with its trim lines. The top plates
* are ports, so a bench can hang its own CDAC load on them.
.subckt sar_front_end vinp vinn vref clk sample_en cmp_en short_en
+ trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half top_p top_n cmp
+ vdd_sw vdd_cmp vdd_clk vddd vss

* sampling and trim short, from vdd_sw
xsp vinp vinn top_p sample vdd_sw vss bootstrap_switch
xsn vinn vinp top_n sample vdd_sw vss bootstrap_switch
xshort top_p top_n short vdd_sw vss short_switch

* reference
* The pin-to-array route is not drawn yet, so 150 fF stands in as a wire estimate.
cvref_pin vref vss 150f
xdecap vref vss vref_decap

* timing, clock_gen from vdd_clk
xbse sample_en vss vss vddd vddd sample_en_b sky130_fd_sc_hd__buf_2
xbce cmp_en vss vss vddd vddd cmp_en_b sky130_fd_sc_hd__buf_2
xbsh short_en vss vss vddd vddd short_en_b sky130_fd_sc_hd__buf_2
xclk clk sample_en_b cmp_en_b short_en_b sample strobe short vdd_clk vss clock_gen

* comparator and its trim lines, the comparator from vdd_cmp
xbts trim_sign vss vss vddd vddd trim_sign_b sky130_fd_sc_hd__buf_1
xbt3 trim_mag3 vss vss vddd vddd trim_mag3_b sky130_fd_sc_hd__buf_1
xbt2 trim_mag2 vss vss vddd vddd trim_mag2_b sky130_fd_sc_hd__buf_1
xbt1 trim_mag1 vss vss vddd vddd trim_mag1_b sky130_fd_sc_hd__buf_1
xbt0 trim_mag0 vss vss vddd vddd trim_mag0_b sky130_fd_sc_hd__buf_1
xbth trim_half vss vss vddd vddd trim_half_b sky130_fd_sc_hd__buf_1
xcmp top_p top_n strobe trim_sign_b trim_mag3_b trim_mag2_b trim_mag1_b trim_mag0_b trim_half_b
+ outp outn vdd_cmp vss comparator

* decision to the controller, with an equal load on outn
xbop outp vss vss vddd vddd cmp sky130_fd_sc_hd__buf_2
xbon outn vss vss vddd vddd outn_load sky130_fd_sc_hd__buf_2
.ends sar_front_end

* CORE
* Side p moves down on a one decision and side n moves up, so the common mode of
* the top plates holds while the difference steps (split-half switching).
.subckt sar_adc_core vinp vinn vref clk sample_en cmp_en short_en
+ dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_hi0
+ dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_lo0
+ trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half cmp
+ vdd_sw vdd_cmp vdd_clk vdd_dac vddd vss

xfront vinp vinn vref clk sample_en cmp_en short_en
+ trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half top_p top_n cmp
+ vdd_sw vdd_cmp vdd_clk vddd vss sar_front_end

* split-half DAC
xdp top_p vref dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1
+ dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1 dac_hi0 vdd_dac vss dac_side
xdn top_n vref dac_lo8 dac_lo7 dac_lo6 dac_lo5 dac_lo4 dac_lo3 dac_lo2 dac_lo1
+ dac_hi8 dac_hi7 dac_hi6 dac_hi5 dac_hi4 dac_hi3 dac_hi2 dac_hi1 dac_lo0 vdd_dac vss dac_side
.ends sar_adc_core
