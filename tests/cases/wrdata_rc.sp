wrdata layouts of ngspice on an RC step response
.options num_threads=1
v1 a 0 pulse(0 1 0 1n 1n 10u 20u)
r1 a b 1k
c1 b 0 1n
.control
tran 10n 5u
wrdata rc_one.txt v(b)
wrdata rc_two.txt v(a) v(b)
set wr_vecnames
wrdata rc_names.txt v(a) v(b)
set wr_singlescale
wrdata rc_single.txt v(a) v(b)
unset wr_vecnames
wrdata rc_single_bare.txt v(a) v(b) v(a)
.endc
.end
