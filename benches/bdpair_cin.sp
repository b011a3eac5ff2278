bdpair input capacitance at IN_S, on the block alone
.param vdd=1.2 vcm=1.1

* SUPPLY AND COMMON MODE
vsup vdd 0 {vdd}
vcm cm 0 {vcm}

* INPUTS
* IN_S is N1, fed from RSP through R1 (5 kOhm), and carries the AC probe. IN_R is RSN
* behind the 10 Ohm shunt source.
vprobe probe cm dc 0 ac 1
rn1 probe in_s 5k
rrsn cm in_r 10

* BIAS AS IN THE MACRO
* The tail carries 4.8 uA a side plus the gate replica's 2 uA, and the replica is one
* pair unit with its well on its source, as in vgen.
itail vdd tail dc 11.6u
xrep vg vg tail tail sg13_lv_pmos w=40u l=1.6u ng=4
irep vg 0 dc 2u

* LOAD
* Both drains sit at the mirror's VGS.
vds ds 0 0.4
vdr dr 0 0.4

xdut tail vg in_s in_r ds dr 0 bdpair

.control
set num_threads=1
ac lin 1 3meg 3meg
let admittance = (1 - v(in_s)) / (5k * v(in_s))
let cin_s_ff = imag(admittance) / (2 * pi * 3meg) * 1e15
let cin_s_ff = real(cin_s_ff)
print cin_s_ff
.endc
.end
