* backend_smoke: gf_backend through d_cosim (Verilator) with ideal sources, no transistors
*
* Prints: ready_clocks (rising CLK edges from PD's fall to READY's rise, expect 24),
* ready_delay (READY's rise after the 24th edge), codes_ok / codes_bad (D and READY checked
* on 22 thermometer words: the 16 clean codes and 6 bubble words), park_bad (D = 0 and
* READY = 0 while PD is high with T all ones and CLK running, before the wake and after PD
* rises again). Needs `make backend` (build/rtl/gf_backend_cosim.so); $ROOT = project root.
*
* Schedule: CLK 250 MHz, rising edge k crosses vdd/2 at 1.025 ns + 4 ns k. PD falls 50 ps
* before edge 2 (param tpdf, which may move within (5.025 ns, 9.025 ns]), so edge 2 is edge 1
* of the count and READY rises after edge 25. Word i is applied 1.0 ns after edge 26 + i
* (T valid <= 1.2 ns after CLK rises), captured on that cycle's falling edge, registered
* into D on the next falling edge and checked 0.5 ns before edge 28 + i.

* ---- includes and parameters
.param vdd=1.2
.param tpdf=8.975n
.model gf_backend_lib d_cosim simulation="$ROOT/build/rtl/gf_backend_cosim.so" delay=10p
.include $ROOT/benches/gf_backend.inc

* ---- sources
vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vclk clk 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
vpd pd 0 PWL(0 {vdd} {tpdf-25p} {vdd} {tpdf+25p} 0 198.000n 0 198.050n {vdd})
* thermometer T1..T15: all ones in PD, code 8 in the wake, then the words below
*   word  0 after edge 26: T15..T1 = 000000000000000  ->  0  (code 0)
*   word  1 after edge 27: T15..T1 = 000000000000001  ->  1  (code 1)
*   word  2 after edge 28: T15..T1 = 000000000000011  ->  2  (code 2)
*   word  3 after edge 29: T15..T1 = 000000000000111  ->  3  (code 3)
*   word  4 after edge 30: T15..T1 = 000000000001111  ->  4  (code 4)
*   word  5 after edge 31: T15..T1 = 000000000011111  ->  5  (code 5)
*   word  6 after edge 32: T15..T1 = 000000000111111  ->  6  (code 6)
*   word  7 after edge 33: T15..T1 = 000000001111111  ->  7  (code 7)
*   word  8 after edge 34: T15..T1 = 000000011111111  ->  8  (code 8)
*   word  9 after edge 35: T15..T1 = 000000111111111  ->  9  (code 9)
*   word 10 after edge 36: T15..T1 = 000001111111111  -> 10  (code 10)
*   word 11 after edge 37: T15..T1 = 000011111111111  -> 11  (code 11)
*   word 12 after edge 38: T15..T1 = 000111111111111  -> 12  (code 12)
*   word 13 after edge 39: T15..T1 = 001111111111111  -> 13  (code 13)
*   word 14 after edge 40: T15..T1 = 011111111111111  -> 14  (code 14)
*   word 15 after edge 41: T15..T1 = 111111111111111  -> 15  (code 15)
*   word 16 after edge 42: T15..T1 = 000001111011111  -> 10  (ones to T10, bubble 0 at T6)
*   word 17 after edge 43: T15..T1 = 000000100001111  ->  4  (ones to T4, stray 1 at T9)
*   word 18 after edge 44: T15..T1 = 000000000011110  ->  5  (ones to T5, bubble 0 at T1 (bottom end, t0 = 1))
*   word 19 after edge 45: T15..T1 = 100000000000111  ->  3  (ones to T3, stray 1 at T15 (top end, t16 = 0))
*   word 20 after edge 46: T15..T1 = 111111101111111  -> 15  (all ones, bubble 0 at T8)
*   word 21 after edge 47: T15..T1 = 000111011111011  -> 12  (ones to T12, two separate bubbles at T3 and T9)
vt1 t1 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 110.000n {0*vdd} 110.050n {1*vdd} 178.000n {1*vdd} 178.050n {0*vdd} 182.000n {0*vdd} 182.050n {1*vdd})
vt2 t2 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 114.000n {0*vdd} 114.050n {1*vdd})
vt3 t3 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 118.000n {0*vdd} 118.050n {1*vdd} 190.000n {1*vdd} 190.050n {0*vdd})
vt4 t4 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 122.000n {0*vdd} 122.050n {1*vdd} 182.000n {1*vdd} 182.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt5 t5 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 126.000n {0*vdd} 126.050n {1*vdd} 174.000n {1*vdd} 174.050n {0*vdd} 178.000n {0*vdd} 178.050n {1*vdd} 182.000n {1*vdd} 182.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt6 t6 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 130.000n {0*vdd} 130.050n {1*vdd} 170.000n {1*vdd} 170.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt7 t7 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 134.000n {0*vdd} 134.050n {1*vdd} 174.000n {1*vdd} 174.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt8 t8 0 PWL(0.000n {1*vdd} 106.000n {1*vdd} 106.050n {0*vdd} 138.000n {0*vdd} 138.050n {1*vdd} 174.000n {1*vdd} 174.050n {0*vdd} 190.000n {0*vdd} 190.050n {1*vdd})
vt9 t9 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 142.000n {0*vdd} 142.050n {1*vdd} 178.000n {1*vdd} 178.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd} 190.000n {1*vdd} 190.050n {0*vdd})
vt10 t10 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 146.000n {0*vdd} 146.050n {1*vdd} 174.000n {1*vdd} 174.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt11 t11 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 150.000n {0*vdd} 150.050n {1*vdd} 170.000n {1*vdd} 170.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt12 t12 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 154.000n {0*vdd} 154.050n {1*vdd} 170.000n {1*vdd} 170.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd})
vt13 t13 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 158.000n {0*vdd} 158.050n {1*vdd} 170.000n {1*vdd} 170.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd} 190.000n {1*vdd} 190.050n {0*vdd})
vt14 t14 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 162.000n {0*vdd} 162.050n {1*vdd} 170.000n {1*vdd} 170.050n {0*vdd} 186.000n {0*vdd} 186.050n {1*vdd} 190.000n {1*vdd} 190.050n {0*vdd})
vt15 t15 0 PWL(0.000n {1*vdd} 10.000n {1*vdd} 10.050n {0*vdd} 166.000n {0*vdd} 166.050n {1*vdd} 170.000n {1*vdd} 170.050n {0*vdd} 182.000n {0*vdd} 182.050n {1*vdd} 190.000n {1*vdd} 190.050n {0*vdd})

* ---- device under test
xbe vdd clk pd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d0 d1 d2 d3 ready gf_backend_x
bcode code 0 v=(v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3))/{vdd}

* ---- analysis and measurements
.control
set num_threads=1
save clk pd ready code half
tran 5p 201.025n 0 10p
let h = v(half)[0]
* READY's rise and PD's fall
let tpd = -1
let trdy = -1
meas tran tpd when v(pd)=$&h fall=1
meas tran trdy when v(ready)=$&h rise=1
* rising CLK edges in (tpd, trdy]
let nclk = 0
let tlast = -1
let k = 1
repeat 52
  let tc = -1
  meas tran tc when v(clk)=$&h rise=$&k
  if (tc lt 0) or (tc gt trdy)
    break
  end
  if tc gt tpd
    let nclk = nclk + 1
    let tlast = tc
  end
  let k = k + 1
end
if trdy lt 0
  let nclk = -1
end
let rdly = trdy - tlast
* codes: D and READY at each check time
compose tchk values 112.525n 116.525n 120.525n 124.525n 128.525n 132.525n 136.525n 140.525n 144.525n 148.525n 152.525n 156.525n 160.525n 164.525n 168.525n 172.525n 176.525n 180.525n 184.525n 188.525n 192.525n 196.525n
compose cexp values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 10 4 5 3 15 12
let nok = 0
let nbad = 0
let i = 0
repeat 22
  let tt = tchk[i]
  let cv = -1
  let rv = -1
  meas tran cv find v(code) at=$&tt
  meas tran rv find v(ready) at=$&tt
  if (abs(cv - cexp[i]) lt 0.25) and (rv gt h)
    let nok = nok + 1
  else
    let nbad = nbad + 1
    echo "code check failed at $&tt s: code $&cv expected $&cexp[$&i] ready $&rv"
  end
  let i = i + 1
end
* parking: D = 0 and READY = 0 while PD is high
compose tpark values 2.000n 4.000n 6.000n 8.000n 199.025n 200.525n
let npark = 0
let i = 0
repeat 6
  let tt = tpark[i]
  let cv = -1
  let rv = -1
  meas tran cv find v(code) at=$&tt
  meas tran rv find v(ready) at=$&tt
  if (abs(cv) gt 0.25) or (rv gt h)
    let npark = npark + 1
    echo "park check failed at $&tt s: code $&cv ready $&rv"
  end
  let i = i + 1
end
echo "ready_clocks = $&nclk"
echo "ready_delay = $&rdly"
echo "codes_ok = $&nok"
echo "codes_bad = $&nbad"
echo "park_bad = $&npark"
.endc
.end
