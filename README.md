# surfbaseband

surfbaseband is a library of SKY130 layout primitives drawn with klayout.db, a grid router that
knows its nets, and the block built from them: `iq_mixer_tia`, the quadrature passive mixer with
transimpedance baseband of a duty-cycled 902 to 928 MHz direct-conversion receiver. The block uses
the low-threshold devices at 1.2 V. Each primitive is described once, and both its GDS and its
SPICE netlist are written from that description, so LVS proves that the two agree. Every
transistor line of a netlist carries the drain and source areas and perimeters of its drawn unit,
because the kit's cards default to none.

## Getting started

On a fresh machine, two commands are needed:

```
make          # every cell's GDS and SPICE into build/
make test     # pytest, then signoff on the primitives and on the block, then the open items
```

The sizing study has targets of its own: `make tables` reruns the ngspice sweeps of the gm/ID
tables, `make sizing` writes doc/sizing.md and doc/budget.md from the committed tables and
timing, and `make standin` reruns the timing of the block's transistor-level stand-in (about four
minutes of one core). `make crossings` runs the amplifier's and the bias's benches at the five corners
and the seven crossings outside CI and rewrites doc/amplifier.md, doc/bias.md and the simulated
record that the sizing report sets beside its hand figures. `make cm-study` runs the attempts at a
common-mode feedback that holds under mismatch (ota_op with 40 samples, ota_loop and bias_start on
each attempt's amplifier, some minutes on all cores) and rewrites doc/cm_study.md. `make cost` runs
the LO-running benches (conv, conv_tempco, startup, startup_tempco) with `signoff sim`, records each
run's transient time and rewrites the block's section of doc/budget.md.

Where the package or one of its imports (numpy, scipy, klayout, pytest) is missing from the Python
in use, `make` installs them with `pip install -e '.[test]'` before it builds. That Python is
python3 unless you set `PYTHON`, for example `make PYTHON=venv/bin/python`. Where that interpreter
refuses to install packages (an externally managed python3, PEP 668, as on current Debian and
Ubuntu), `make` makes a virtual environment in .venv inside the checkout and installs into it;
`make test` and .ci/run then run with .venv/bin first on PATH, so that signoff's post scripts use
the same interpreter. On Debian the venv module is the package python3-venv, which .ci/run
installs where it is missing.

`make lock` copies the locked specification in from the shared folder, and the copies are
committed.

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, scipy, klayout and pytest | the description, layout and tests |
| ngspice | every testbench |
| Magic and netgen | DRC, extraction and LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff` |
| OpenVAF | the Verilog-A model, once it exists |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off. Its last line gives the verdict, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| src/surfbaseband/tech | SKY130 layers and rule constants, each with the PDK's rule name |
| src/surfbaseband/layout | the Cell description and its GDS and SPICE writers |
| src/surfbaseband/primitives | mos (with the native device), guard_ring, switch_quad, diff_pair, mirror, res_array, mim_array and the router's test cell |
| src/surfbaseband/router | the grid router on met1 to met4 |
| src/surfbaseband/block | the amplifier, feedback-network, bias and baseband netlists written from the sizing, and the crossing studies |
| src/surfbaseband/measure | the amplifier and bias benches' figures from their run files, and the tempco command bench |
| src/surfbaseband/checks | the centroid check |
| src/surfbaseband/sizing | gm/ID tables, the resistor temperature factor, the sizing code, its report and the stand-in |
| benches | ngspice testbenches |
| signoff | the two configurations, the locked limits and the list of open items |
| tests | pytest files, with cases/ for inputs written here and faults/ for planted bugs |
| doc | the design-review table, the primitive characterisation, the sizing report, the amplifier guide and the CI budget |

## Cells

| cell | contents |
|---|---|
| guard_ring_ptap_w1, _w2, _w5, _w10 | a ptap ring to VSS around one nfet_01v8_lvt of that width |
| guard_ring_ntap_w1, _w2, _w5, _w10 | an ntap ring in nwell to VDD around one pfet_01v8_lvt |
| switch_quad_w10, _w16, _w24, _w40 | four nfet_01v8_lvt switches at L = 0.15 um in cross-coupled common centroid, wired by the router |
| diff_pair_n_*, diff_pair_p_* | two matched transistors in ABBA with end dummies, in their own ring |
| mirror_n_*, mirror_p_* | a 1:N mirror with the output units split about the reference |
| router_pair | two units in series, wired by the router, which signoff checks on its own |
| res_array_* | res_xhigh_po units of several resistors interleaved in common centroid, end dummies, ptap ring |
| mim_cf_w2p6, mim_2x4_w1, mim_1to4_w5 | cap_mim_m3_1 units of several capacitors in a common-centroid grid with one ring of dummies |
| mos_native_w2_l0p5, mos_native_w5_l0p5 | one nfet_03v3_nvt inside the thick-oxide mark, in a ptap ring |
| ota | the baseband amplifier, schematic only (build/spice/ota.spice): two stages, PMOS input pair, split first-stage load, differential-difference CMFB |
| tia_network | one path's R_in, Rf, Cf with its three trim banks, C_in and C_m, schematic only |
| bias | reference, VCM and VG levels with their buffers, enable, native start and boost, schematic only (build/spice/bias.spice) |
| baseband | the bias with both amplifiers and their networks at the held trim code, the bias benches' device under test, schematic only |

The amplifier's ports are VDD, VSS, VCM, IBIAS (the unit bias current of 10 uA, drawn out of
its PMOS diode), INP, INN, OUTP, OUTN and SENSEP, SENSEN (the CMFB inputs, joined to the outputs
in the block). Its benches (ota_op, ota_ac and ota_loop in signoff/surfbaseband.toml) place it in
tia_network with the source and switch resistance and 0.5 pF on each output. doc/amplifier.md
describes it. doc/bias.md describes the bias and its benches (bias_op, bias_op_tempco, idd,
idd_tempco, bias_boost, bias_start and bias_restart), which run on the baseband cell. The _tempco
benches are command benches that apply the card's res_xhigh_po temperature coefficient with a
netlist filter (surfbaseband.measure.tempco_bench) before they run their deck.

The switch quad's ports are RFP, RFN, LOP, LON, BBP, BBN and VSS, labelled on met4 (VSS on the
met1 ring). Switch A joins RFP to BBP and B joins RFN to BBN while LOP is high, and C joins RFP to
BBN and D joins RFN to BBP while LON is high. A differential pair has the ports D1, D2, G1, G2, S
and its ring (VSS for NMOS, the well B for PMOS, so that the well can be tied to the tail). A
mirror has IN (reference drain and every gate), OUT, S and its ring (VSS or VDD).

## Own checks

| command | fails when |
|---|---|
| make check-centroid | a multi-unit device's centroid in a built GDS lies more than 5 nm from the common centroid of its cell |
| make pytest | a description, the router, a check or a measurement does not do what its tests expect |
