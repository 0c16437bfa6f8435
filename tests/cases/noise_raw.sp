noise of a resistor divider into a capacitor, written as an ascii rawfile
i1 0 a dc 0 ac 1
r1 a 0 1k
r2 a b 1k
c1 b 0 1p
.control
set num_threads=1
noise v(b) i1 lin 3 1e6 3e6 1
setplot noise1
set filetype=ascii
write noise_raw.raw
.endc
.end
