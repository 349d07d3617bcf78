matramp_cap: capacitance between TOP and BOT
.options num_threads=1

* the current is read in the BOT source alone, so what TOP couples to the
* substrate does not count
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0
xdut top bot matramp_cap

.control
ac lin 1 100k 100k
let cf_pf = abs(imag(i(vbot))) / (2 * pi * 100e3) * 1e12
print cf_pf
.endc
.end
