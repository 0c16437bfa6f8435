Two-pole transconductance loop cut for a Tian double-injection probe
* Test fixture, not product: ideal elements only.
* Loop y -> g1 -> a -> g2 -> x, cut between x (driving side) and y (loaded side).
* T = gm1 Ra gm2 / ((1 + s Ra Ca) (1/Ro + 1/Rin + s (Co + Cin))) = 50 at DC,
* poles at 1 MHz (node a) and 100 MHz (node x with y).

vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0

g1 a 0 y 0 1m
ra a 0 10k
ca a 0 15.915494p
g2 0 x a 0 1m
ro x 0 10k
co x 0 0.2p
rin y 0 10k
cin y 0 0.118310p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
wrdata tian_vrun.txt v(x) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
wrdata tian_irun.txt v(x) i(vprobe)
.endc
.end
