* RC step for measure.wake: 1 kohm, 1 pF (tau = 1 ns), 1 V step at 0.5 ns (1 ps edge); writes rc_step.txt (run in this folder: ngspice -b rc_step.cir)
V1 a 0 PULSE(0 1 0.5n 1p 1p 100n 200n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 20p 8n 0 20p
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(b)
quit
.endc
.end
