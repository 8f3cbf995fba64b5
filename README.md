# Asdec

Asdec is a library of pitch-matched line-decoder and multiplexer slices for IHP SG13G2, drawn at
transistor level with sg13_lv_nmos and sg13_lv_pmos. Magic's SG13G2 generators draw the transistors
and klayout.db places and wires them on a template of the kit's CoreSite rows, so that slices stack
into columns and sit beside sg13g2_stdcell cells. The slices are characterised after extraction and
measured for delay and standby leakage beside their kit-cell equivalents.

## Commands

On a fresh machine, from the repository's root:

    make          # builds the slices, their tiles, the columns, the kit-cell blocks, LEF and Liberty
    make check    # unit tests, then signoff on every configuration, on what make built

`make check` is the test command. It runs the unit tests, counts the transistors of each slice and
column, measures the coupling between input tracks and the margins of shapes from the edges, runs
the benches' hand checks, runs `signoff` on every configuration through `scripts/signoff-all`, and
then holds each column's worst delay to a sum of its slices' own.
`signoff/asdec.toml` goes first, and when it fails no other configuration runs.

The first `make` creates `.venv` with `python3` and installs the package and its dependencies
into it (`make venv` does that step alone, and does it again when `pyproject.toml` changes).
Every recipe and `bench/run` use that venv's Python unless `PYTHON=...` is given. `.ci/run` uses
the same target, then runs `make` and `make check` and prints the comparison table. The
characterisation runs as many ngspice processes at once as the cores the process may use, or
`JOBS=N`.

`signoff` runs the paper bench and the leakage bench (`bench/run`) as spec rows of each
configuration. `make report` prints the comparison table of the slices, their 20T counterparts,
the kit-cell blocks and the paper's gains from the last runs. It gates nothing.

`make lib` characterises the slices at the CI corners into `build/lib`, the central ones and the
other slices into Liberty files of their own, and `make views`
copies the rebuilt LEF and Liberty over the committed ones and rewrites the Verilog models' specify
blocks from the typical Liberty.

`make corners` characterises every slice at the two fast corners of `signoff/corners.toml` into
`lib/asdec_fast_*.lib` and `lib/asdec_periphery_fast_*.lib`, and runs the paper and leakage benches
of every slice, column and kit-cell block there into `build/corners/figures.csv`. Only `make corners`
rebuilds those four files. CI does not run it, and `signoff` judges none of them.

## Placing the slices

The LEF abstracts are CLASS BLOCK on the kit's 3.78 um rows, and their SYMMETRY X allows these
placements alone.

- Side by side, both unflipped.
- Stacked, where a slice's bottom rail carries the same supply as the top rail of the slice below.
  The four-row 2-4 slices have VSS at both edges. A one-row slice goes unflipped above one of them
  and mirrored below, and copies of a one-row slice stack mirrored.
- In a routed block, a one-row slice takes a row as a kit cell does, and a four-row slice goes only
  where its bottom rail is VSS, with its bottom edge on an unflipped row.

Every Metal2 shape of a pin's net is part of that pin, and every signal pin carries antenna areas.
doc/template.rst gives each slice's tracks and the reasons.

## Sign-off

The project needs the `signoff` command, which judges what `make` built against the specification
(`signoff help` describes it). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also holds
every part of the release that is not built yet. No release is made while it holds a row.

| configuration | holds |
|---|---|
| signoff/asdec.toml | the six central 2-4 slices, with their Liberty corners, benches and planted faults |
| signoff/periphery.toml | the postdecoder slices, the multiplexer, the line driver and the demultiplexers, with their own Liberty corners and benches |
| signoff/arrays.toml | the abutment tiles, the pair tile, the kit-cell equivalents and the 4-16 columns with their benches, and later the other equivalents, arrays and rings |

The `*.limits.toml` files are the specification's part and are locked copies. They are never edited here.


## Tools

- Magic 8.3 with the kit's magicrc, for the device generators
- KLayout's Python module `klayout` (installed into `.venv`)
- ngspice 45 with the kit's models, for the characterisation
- `signoff`, with the netgen, Magic and KLayout decks it calls
- `PDK_ROOT` pointing at a tree that holds `ihp-sg13g2`

## Documents

doc/template.rst gives the row template, the edge margins and each slice's tracks and pins, doc/characterisation.rst the rules that the
characterisation and the benches follow, doc/design_review.rst the review findings and what covers each, and
doc/results.rst the slices' measured figures and the CI stage times.
