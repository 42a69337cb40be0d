# evelm

evelm is a small standard-cell library for IHP SG13G2 that carries the hybrid-logic cells of the ELM adder (E, G, P and S) and their static CMOS twins into 3.78 um rows that abut sg13g2_stdcell. Every cell is drawn by its own Python generator with gdstk, from a row template read out of the kit and a rule table tied to the kit's DRC deck.

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT` and the tools below on `PATH`:

```
pip install ".[test]"
make          # builds every cell: build/gds, build/cdl, build/lef
make test     # unit tests, the library build and signoff run
```

`bash .ci/run` does the same in a fresh virtual environment, as CI does.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/evelm.toml`) |
| ngspice 45 | rails and flip-margin benches |
| KLayout, Magic, netgen | run by signoff for DRC, extraction and LVS |
| Python 3.11 with gdstk and klayout | the generators and the LEF writer |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failure stands on signoff/pending with its reason; CI accepts that and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

LVS is signoff's Magic extraction matched by netgen, and that is the project's LVS. The kit's KLayout LVS deck is not run separately. The netlist we characterise is the one `signoff extract` writes (klayout-pex needs Python 3.12 and is not used).

## Layout of the repository

| folder | holds |
|---|---|
| evelm/ | the package: command line, kit template, rules.toml, drawing primitives, LEF writer |
| evelm/cells/ | one generator (CELL.py) and one hand-written schematic (CELL.spice) per cell |
| views/ | committed LEF and Verilog, each naming its generator on its first line |
| benches/ | the rails bench and the keeper flip-margin bench |
| signoff/ | evelm.toml, the locked evelm.limits.toml, and pending |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for planted bugs |
| doc/ | design_review.rst |
