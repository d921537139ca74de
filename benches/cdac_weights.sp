Flensar CDAC bit weights of one side, each line driven alone (AC, 1 MHz)

* ARRAY
* The top plate is held at AC ground, so the current through vtop is the
* driven line's capacitance to the top plate alone.
vtop top 0 dc 0 ac 0
vvss vss 0 dc 0 ac 0
vvref vref 0 dc 0 ac 0
va8 a8 0 dc 0 ac 0
va7 a7 0 dc 0 ac 0
va6 a6 0 dc 0 ac 0
va5 a5 0 dc 0 ac 0
va4 a4 0 dc 0 ac 0
va3 a3 0 dc 0 ac 0
va2 a2 0 dc 0 ac 0
va1 a1 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
va0 a0 0 dc 0 ac 0
xdut top vref vss a8 a7 a6 a5 a4 a3 a2 a1 b8 b7 b6 b5 b4 b3 b2 b1 a0 cdac

.control
shell rm -f cdac_weights.txt
alter @va8[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a8 $&c" >> cdac_weights.txt
alter @va8[acmag] = 0
alter @va7[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a7 $&c" >> cdac_weights.txt
alter @va7[acmag] = 0
alter @va6[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a6 $&c" >> cdac_weights.txt
alter @va6[acmag] = 0
alter @va5[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a5 $&c" >> cdac_weights.txt
alter @va5[acmag] = 0
alter @va4[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a4 $&c" >> cdac_weights.txt
alter @va4[acmag] = 0
alter @va3[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a3 $&c" >> cdac_weights.txt
alter @va3[acmag] = 0
alter @va2[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a2 $&c" >> cdac_weights.txt
alter @va2[acmag] = 0
alter @va1[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a1 $&c" >> cdac_weights.txt
alter @va1[acmag] = 0
alter @vb8[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b8 $&c" >> cdac_weights.txt
alter @vb8[acmag] = 0
alter @vb7[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b7 $&c" >> cdac_weights.txt
alter @vb7[acmag] = 0
alter @vb6[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b6 $&c" >> cdac_weights.txt
alter @vb6[acmag] = 0
alter @vb5[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b5 $&c" >> cdac_weights.txt
alter @vb5[acmag] = 0
alter @vb4[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b4 $&c" >> cdac_weights.txt
alter @vb4[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b3 $&c" >> cdac_weights.txt
alter @vb3[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b2 $&c" >> cdac_weights.txt
alter @vb2[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "b1 $&c" >> cdac_weights.txt
alter @vb1[acmag] = 0
alter @va0[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "a0 $&c" >> cdac_weights.txt
alter @va0[acmag] = 0
alter @vvss[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "vss $&c" >> cdac_weights.txt
alter @vvss[acmag] = 0
alter @vvref[acmag] = 1
ac lin 1 1meg 1meg
let c = imag(i(vtop)) / (2 * pi * 1meg)
echo "vref $&c" >> cdac_weights.txt
alter @vvref[acmag] = 0
* whole top plate, every line at AC ground
alter @vtop[acmag] = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtop)) / (2 * pi * 1meg)
echo "top $&c" >> cdac_weights.txt
.endc
.end
