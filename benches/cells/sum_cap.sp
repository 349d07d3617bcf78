matramp_sum_cap: capacitance from SUM to VSS
.options num_threads=1

* the current is read in the VSS source, so that what SUM alone couples to
* the substrate is left out
vsum sum 0 dc 0 ac 1
vvss vss 0 dc 0
xdut sum vss matramp_sum_cap

.control
ac lin 1 100k 100k
let cs_pf = abs(imag(i(vvss))) / (2 * pi * 100e3) * 1e12
print cs_pf
.endc
.end
