Deck that instantiates a missing subcircuit
* Test fixture: ngspice must report an error for xmissing.

v1 a 0 dc 1
xmissing a 0 nosuchcell
r1 a 0 1k

.control
set num_threads=1
op
print v(a)
.endc
.end
