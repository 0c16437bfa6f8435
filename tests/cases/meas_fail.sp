RC low-pass with a measure that cannot succeed
* Test fixture: v(b) never reaches 5 V, so the measure fails.

v1 a 0 dc 0 pulse(0 1 1u 1n 1n 20u 40u)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
tran 10n 6u
meas tran never when v(b)=5 rise=1
.endc
.end
