* wrdata layout probe: writes the four wrdata_*.txt cases (run in this folder: ngspice -b wrdata_probe.cir)
V1 a 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 1n 5n
wrdata wrdata_pairs.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b)
set wr_vecnames
wrdata wrdata_single_names.txt v(a) v(b)
unset wr_singlescale
wrdata wrdata_pairs_names.txt v(a) v(b)
quit
.endc
.end
