# surfbaseband

surfbaseband is a library of SKY130 layout primitives drawn with klayout.db, a grid router that
knows its nets, and the block built from them: `iq_mixer_tia`, the quadrature passive mixer with
transimpedance baseband of a duty-cycled 902 to 928 MHz direct-conversion receiver. The block uses
the low-threshold devices at 1.2 V. Each primitive is described once, and both its GDS and its
SPICE netlist are written from that description, so LVS proves that the two agree.

## Getting started

On a fresh machine, two commands are needed:

```
make          # every cell's GDS and SPICE into build/
make test     # pytest, then signoff on the primitives and on the block, then the open items
```

`make test` expects the package and its test tools to be installed (`pip install -e '.[test]'`),
which `.ci/run` does before it calls `make test`. `make lock` copies the locked specification in
from the shared folder, and the copies are committed.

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
| src/surfbaseband/primitives | mos, guard_ring and switch_quad |
| benches | ngspice testbenches |
| signoff | the two configurations, the locked limits and the list of open items |
| tests | pytest files, with cases/ for inputs written here and faults/ for planted bugs |
| doc | the design-review table and the primitive characterisation |

## Cells

| cell | contents |
|---|---|
| guard_ring_ptap_w1 | a ptap ring to VSS around one 1 um nfet_01v8_lvt, the ring's own test cell |
| switch_quad_w10 | four 10 um nfet_01v8_lvt switches at L = 0.15 um in cross-coupled common centroid |
| switch_quad_w24 | the same with 24 um switches |

The switch quad's ports are RFP, RFN, LOP, LON, BBP, BBN and VSS, each labelled on met3 or met1.
Switch A joins RFP to BBP and B joins RFN to BBN while LOP is high, and C joins RFP to BBN and D
joins RFN to BBP while LON is high.
