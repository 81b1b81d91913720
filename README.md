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

Figures from the CI run (`.ci/run` on a clean clone with an empty HOME at commit @COMMIT@: `signoff run` of
`signoff/gimlet_flash.toml` and of `signoff/gf_slice.toml`); the numbers are copied from `build/signoff/*/report.json`
of that run. View: "extracted slice" means the drawn gf_slice's extracted netlist in all fifteen positions, with
gf_bias, gf_clkbuf and gf_ladder_end still schematics (they are not drawn). Unmet or unbuilt rows are on
`signoff/pending` with their reasons.

@TABLE@

The preamplifier's loads depart from the specification's words "triode PMOS loads": in SG13G2 a PMOS cannot carry its
branch's current in triode at ss_cold (Id at 0.6 V over Id at 0.3 V of drop is at most 1.28 even with its gate at 0 V,
`sizing/tables/pmos_ss_cold_vds0.3.csv` against `_vds0.6.csv`), so each load is an rppd resistor (the linear part) in
parallel with a PMOS current source that gf_bias's replica servo sets (`docs/design-notes.md`, "Corners and mismatch").

## Use

Needs: ngspice 45 (with vlnggen and XSPICE d_cosim), Verilator, g++, make, Python 3 with numpy, pytest and matplotlib
and gdstk (`requirements.txt`), KLayout (the kit's PCells), the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off tool. Its last
line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

    make          # builds the back end, converts the 200-cycle ramp at tt, writes build/ramp_tt.png (about 15 min)
    make test     # the measurement and back-end tests (pytest): the README's test command
    make layout   # draws the comparator slice: build/layout/gf_slice.gds (layout/gf_slice.py, gdstk and the kit's PCells)
    make tables   # rebuilds the sizing tables (sizing/tables, generated)
    .ci/run       # CI: venv, build, make test, signoff run on every configuration in signoff/

![code against input, ramp bench at tt](docs/ramp_tt.png)

`docs/ramp_tt.png` was made by `python3 benches/plot_ramp.py` from the ramp bench's tt run of the CI run at commit
5851c62 (schematic slices).

![the drawn comparator slice](docs/gf_slice_layout.png)

`docs/gf_slice_layout.png` is written by `layout/gf_slice.py` (`make layout`) from the slice's GDS.

## Layout of the repository

`ip/` one block a file (gf_preamp, gf_latch, gf_sr, gf_tap, gf_ladder_end, gf_bias, gf_clkbuf, gf_slice, gf_core);
`layout/` the gdstk script of the drawn slice and its KLayout PCell step;
`rtl/` the back end and its cosim wrapper; `benches/` the decks and command benches; `measure/` ramp DNL/INL, FFT
SNDR, wake time and conversions; `sizing/` gm/ID and latch-delay tables; `signoff/` the configurations
(`gimlet_flash.toml`, the whole converter; `gf_slice.toml`, the drawn slice), the locked limits and `pending`; `tests/` pytest, `cases/`, `faults/`; `docs/` design notes (`design-notes.md`) and the review
table (`review.md`).
