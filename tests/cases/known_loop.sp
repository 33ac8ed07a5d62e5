known loop for the injection method: gain of 100 with a pole at 100 kHz, 10 kohm into 100 kohm and 1 pF
rl b 0 100k
cl b 0 1p
e1 e 0 b 0 -100
r1 e f 1k
c1 f 0 1.5915n
e2 g 0 f 0 1
rs g a 10k
vinj b a dc 0 ac 0
iinj 0 b dc 0 ac 0
.control
set wr_singlescale
alter @vinj[acmag] = 1
ac dec 40 1k 1g
wrdata known_v.dat v(a) v(b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
wrdata known_i.dat i(vinj)
.endc
.end
