* gf_fixture: what every whole-converter bench puts around one gf_core and one gf_backend_x.
* Included by the benches (ramp, thresholds, wake, pdcur, sine); each deck supplies, before this include:
*   .param iref   (50 uA unless the bench says otherwise)
*   sources on nodes CLK, PD, INPS, INNS (the input source's two legs, before the 100 ohm of each leg),
*   the d_cosim model line for gf_backend_lib (needs $ROOT, which only the deck's own text gets), and
*   .include of gf_backend.inc and gf_core.spice (gf_slice, drawn and extracted, and the other cells come from the
*   sign-off tool's cell list: signoff/gimlet_flash.toml).
* Supplies: VDD and the ladder's references from the corner's params (signoff: vdd, vrefp, vrefn).
* IREF (second review of the plan, case 1): a reference current that stays ON through power-down and wake, from its own supply
*   node IRS at vdd, through a source whose output cannot rise above that supply: I = iref (1 - exp(-(v(IRS) - v(IREF)) / 50 mV)),
*   zero when the pin reaches IRS. In PD the core cuts the mirror's input, the pin floats up to IRS and the
*   source delivers only the pin's leakage. pd_current counts it: I(VDD) + I(VREFP) + I(VIRS).
VVDD   VDD   0 {vdd}
VVREFP VREFP 0 {vrefp}
VVREFN VREFN 0 {vrefn}
VIRS   IRS   0 {vdd}
BIREF  IRS IREF I = {iref} * (1 - exp(-max(v(IRS) - v(IREF), 0) / 0.05))
* 200 ohm differential source: 100 ohm in each leg.
RSP INPS INP 100
RSN INNS INN 100
XCORE VDD 0 INP INN VREFP VREFN IREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 gf_core
XBE   VDD CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 D0 D1 D2 D3 READY gf_backend_x
