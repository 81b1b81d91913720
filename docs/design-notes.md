# Gimlet-Flash design notes

One entry per design failure (what was seen, the cause, the fix, the run) and per attempt at a limit still missed.
Runs are named by their command; "issue 2 run" means `signoff run signoff/gimlet_flash.toml` from a clean clone
through `.ci/run` at the commit that carries this file.

## CI cost: t_c (DR10)

- **t_c, one whole-core clock cycle at tt** (gf_core with 15 slices, 7 leaf blocks, back end in d_cosim), from the
  ramp bench's first runs in the lead's run folder (plain ngspice 45, one thread):
  - `.tran 5p T 0 10p` with `reltol=1e-4`: about 9.7 s a cycle (130 cycles in 21 min). Too slow: 14,700 cycles of
    the plan would take 40 hours of CPU.
  - cause: a 10 ps step ceiling (kept so that the adc_bridges see edges on time) forces 400 points a cycle, each
    about 23 ms of PSP103 evaluation for about 600 devices; reltol 1e-4 adds iterations.
  - fix: `.options method=gear` with the default reltol and a 50 ps ceiling (`.tran 5p T 0 50p`): 30 cycles in
    118 s including the operating point, about 3.5 to 4 s a cycle (5,080 points, 170 a cycle). The clock and PD
    sources' edges are breakpoints, so the bridges still see every edge at its time; the back end captures T
    0.8 ns or more away from T's changes, far above a 50 ps error.
  - the ramp bench (225 cycles) then took 14 min at tt under `signoff sim` (17:23 to 17:37 on this machine).
- Bench lengths set from t_c: ramp 225 cycles; thresholds 7 passes of 16 cycles (112) from an operating point;
  wake 35 cycles a run, 4 runs a corner (the warm run's 10 us sleep with the clock stopped costs little);
  sine 160 cycles; pdcur 5 cycles and 1.5 us of sleep.
- **CI wall time**: see the end of this file (issue 2 run).

## Failures and fixes (issue 2)

1. **Figures printed with the bench's prefix were not read.** `pdcur.idd_pd_ua = ...` gave "no line
   'idd_pd_ua = number'". Cause: the sign-off tool prefixes the bench's name itself. Fix: every deck and post step
   prints bare names (`idd_pd_ua = ...`).
2. **`.meas ... par('...')` with `.save` lists failed** ("no such vector as 'v(pa_00)'"). Cause: ngspice makes the
   par() expression a hidden node, which a `.save` list drops. Fix: currents summed with `let` in `.control` and
   measured there (pdcur, sine).
3. **The planned circuit fault could not be caught.** The plan's fault "a preamp tail's power-down switch bypassed,
   caught by pd_current" moves nothing: in PD, gf_bias pulls VBN to VSS and VBP to VDD, so each preamp branch has an
   off PMOS load and an off tail in series with its switch stack; a bypassed stack leaves the branch limited by
   the load's leakage (0.26 nA/um at ff_hot for L=0.5 PMOS). Cause: the switches are a second cut behind the bias
   lines, needed for the case where a bias line fails to park, not for leakage. Fix: the planted fault is the
   bypass of the bias mirror's input stack (XS0a/XS0b in gf_bias): with IREF kept on through sleep (issue 4,
   case 1), that slip puts the 50 uA reference and the x4 stage's current into VDD and IREF in PD, and
   pd_current catches it. No switch of the design was weakened; the preamp's stacks stay.
