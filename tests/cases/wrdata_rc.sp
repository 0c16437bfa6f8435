RC low-pass for the wrdata reader test
* Test fixture: R = 1 kohm, C = 1 nF, so fc = 159.155 kHz.

v1 a 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 20u 40u)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
let gain = vm(b)
wrdata rc_ac.txt v(b) gain i(v1)
tran 10n 6u
wrdata rc_tran.txt v(b) v(a)
meas tran vmax max v(b)
echo "title_check = 1"
.endc
.end
