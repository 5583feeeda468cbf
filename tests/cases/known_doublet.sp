known doublet loop: loop gain 2000 with a pole at 15 kHz, a booster doublet with its pole at 8 MHz and zero at 8.4 MHz, a pair at 60 and 80 MHz, and a far pole at 450 MHz
* inverting amplifier, first pole; ro into rl halves the gain
e1 m 0 b 0 -4000
r1 m n 1k
c1 n 0 10.610330n
e2 n2 0 n 0 1
* lead network: zero at 1/(rz cz), pole at 1/((rz || rp) cz), dc loss rp/(rz+rp)
rz n2 n3 1k
cz n2 n3 2.6525824p
rp n3 0 3k
e3 n6 0 n3 0 1.3333333333
* lag network: pole at 1/((rs + rd) cd), zero at 1/(rd cd)
rs n6 n7 50
rd n7 n8 1k
cd n8 0 18.947368p
e5 n4 0 n7 0 1
* far pole
r2 n4 n5 1k
c2 n5 0 0.35367765p
e4 o 0 n5 0 1
* loop break, driven side a and sensed side b
ro o a 1k
vprobe b a dc 0 ac 0
iprobe 0 b dc 0 ac 0
rl b 0 1k
.control
set num_threads=1
alter vprobe acmag=1
ac dec 40 1k 20g
wrdata known_doublet_voltage.txt v(a) v(b) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 20g
wrdata known_doublet_current.txt v(a) v(b) i(vprobe)
.endc
.end
