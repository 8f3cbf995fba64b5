# Asdec

Asdec is a library of pitch-matched line-decoder and multiplexer slices for IHP SG13G2, drawn at
transistor level with sg13_lv_nmos and sg13_lv_pmos. Magic's SG13G2 generators draw the transistors
and klayout.db places and wires them on a template of the kit's CoreSite rows, so that slices stack
into columns and sit beside sg13g2_stdcell cells. The slices are characterised after extraction and
measured for delay and standby leakage beside their kit-cell equivalents.

## Commands

On a fresh machine, from the repository's root:

    make          # builds the slices, their abutment tiles and LEF
    make check    # unit tests, then signoff on every configuration

`make check` is the test command. `.ci/run` installs the Python packages into `.venv` and runs it.

## Sign-off

The project needs the `signoff` command, which judges what `make` built against the specification
(`signoff help` describes it). Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also holds
every part of the release that is not built yet. No release is made while it holds a row.

| configuration | holds |
|---|---|
| signoff/asdec.toml | the slices, with their Liberty corners and planted faults |
| signoff/arrays.toml | the abutment tiles, and later the columns, kit-cell equivalents, arrays and rings |

The `*.limits.toml` files are the specification's part and are locked copies. They are never edited here.

## Tools

- Magic 8.3 with the kit's magicrc, for the device generators
- KLayout's Python module `klayout` (installed into `.venv`)
- `signoff`, with the netgen, Magic and KLayout decks it calls
- `PDK_ROOT` pointing at a tree that holds `ihp-sg13g2`

## Documents

doc/template.rst gives the row template and each slice's pins, doc/characterisation.rst the rules the
characterisation follows, doc/design_review.rst the review findings and what covers each, and
doc/results.rst the measured stage times.
