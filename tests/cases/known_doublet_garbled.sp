known doublet garbled: the first pole's capacitor has lost a node
e1 m 0 b 0 -2000
r1 m n 1k
c1 n 10.610330n
ro m a 1k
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
