# Gimlet-Flash

Gimlet-Flash is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices, one 1.2 V supply) for the
impulse-radio UWB receiver of a wearable patch. Its main figure is a wake from full power-down in 96 ns (24 clocks):
fifteen differential-difference comparators on an rppd ladder with cap_cmim tap decoupling, one PD pin that cuts every
tail, bias and ladder current, and a SystemVerilog back end that corrects bubbles, encodes the thermometer and raises
READY 24 clocks after PD falls. The requirement is the project's specification; the limits are locked in
`signoff/gimlet_flash.limits.toml`.

```
 INP,INN (200 ohm diff.) --------------------------+---------- ... ---------+
 VREFN o--[switch, 9 units]--tap9--u--tap10-- ... --tap23--u--tap24--[8 units, switch]--o VREFP   (gf_ladder_end, gf_tap)
                               |          |             |    (cap_cmim on every used tap)
 IREF --[gf_bias]-- VBN, VBP ---> [gf_slice 1] [gf_slice 2] ... [gf_slice 15]   preamp > latch > SR
 CLK, PD --[gf_clkbuf]-- CLKI, PDI, PDB --->  T1 ... T15
                                                        v
 CLK, PD -------------------------------------> [gf_backend (rtl/)] --> D[3:0], READY
```

## Results

Status at this commit (issue 2: the whole converter at typical, first-cut transistors, schematic view). Figures
from `.ci/run` on a clean clone (`signoff run signoff/gimlet_flash.toml`, issue 2 runs of 2026-12-22; the first at
commit 5851c62, the second at the commit after 646616e, which changed only the wake bench and the lists). Unmet or
unmeasured rows are on `signoff/pending` with their reasons.

| figure | limit | tt | ss_cold | ff_hot | view | status |
|---|---|---|---|---|---|---|
| ramp.codes_seen | >= 16 | 16 | 16 | 16 | schematic | met |
| ramp DNL / INL (no mismatch, ramp step 0.08 LSB) | (info) | 0.058 / 0.036 LSB | 0.070 / 0.047 | 0.058 / 0.046 | schematic | printed by the ramp bench |
| thresholds.dnl_max_lsb, inl_max_lsb (8 seeds) | <= 0.5 | - | - | - | schematic | **open**: bench drafted, not in CI yet |
| wake.tap_error_lsb (warm and cold) | <= 0.25 | cold only: 0.0078 | cold only: 0.0047 | cold only: 0.0090 | schematic | **open**: warm case too slow for CI |
| wake.code_errors | 0 | see CI log | see CI log | see CI log | schematic | judged in CI |
| wake.ready_ns (PD 50 ps before an edge) | (info) | 92.1 | 92.1 | 92.1 | schematic | 24 edges |
| pdcur.idd_pd_ua | <= 5 (stretch 1) | 0.018 | 0.0065 | 0.55 | schematic | met, stretch met |
| sine.total_power_mw | <= 6 | analog 3.85 mW; back end not yet | - | - | schematic | **open**: OpenROAD power not built |
| sine.sndr_db (transistors, 128 points, 123.05 MHz) | (info) | 25.7 dB (3.98 bits) | - | - | schematic | printed |
| model.enob_bits, model_match, logic.*, flow.* | spec | - | - | - | - | **open**: issue 3 |

## Use

Needs: ngspice 45 (with vlnggen and XSPICE d_cosim), Verilator, g++, make, Python 3 with numpy, pytest and matplotlib
(`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off tool. Its last
line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

    make          # builds the back end, converts the 200-cycle ramp at tt, writes build/ramp_tt.png (about 15 min)
    make test     # the measurement and back-end tests (pytest)
    make tables   # rebuilds the sizing tables (sizing/tables, generated)
    .ci/run       # CI: venv, build, make test, signoff run on every configuration in signoff/

![code against input, ramp bench at tt](docs/ramp_tt.png)

`docs/ramp_tt.png` was made by `python3 benches/plot_ramp.py` from the ramp bench's tt run of the first issue 2 CI run.

## Layout of the repository

`ip/` one block a file (gf_preamp, gf_latch, gf_sr, gf_tap, gf_ladder_end, gf_bias, gf_clkbuf, gf_slice, gf_core);
`rtl/` the back end and its cosim wrapper; `benches/` the decks and command benches; `measure/` ramp DNL/INL, FFT
SNDR, wake time and conversions; `sizing/` gm/ID and latch-delay tables; `signoff/` the configuration, the locked
limits and `pending`; `tests/` pytest, `cases/`, `faults/`; `docs/` design notes (`design-notes.md`) and the review
table (`review.md`).
