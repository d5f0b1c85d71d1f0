# The specification's calls on a fresh clone

The specification lists five calls in this order: `make sim CORNER=ss TEMP=-20 VDD=3.0`,
`make noise`, `make layout && make drc lvs pex`, `make wake` and `make model-check`. Run on a
fresh clone with nothing in the environment but PATH, HOME and the kit's variables, two of them
failed.

- `make sim` stopped in the build. make hands command-line variables to the programs it runs,
  and iverilog took TEMP=-20 as its temporary folder ("iverilog: Please check TMP or TMPDIR"),
  because TMPDIR was unset. The Makefile now unexports TEMP.
- `make noise` stopped in signoff ("layout of weicds_core: there is no file
  build/layout/weicds_core.gds"), because signoff/weicds.toml gives the core its layout and the
  clone had not drawn it yet. `make wake` passed only because `make layout` had run before it.
  The GDS is now a file target of the Makefile, drawn when it is missing or older than the Magic
  script, and noise, wake, model-check, signoff, crossings, model-records, sim-record, drc, lvs
  and pex depend on it. `make layout` still draws it afresh every time.

`make sim` simulates the drawn core only once the layout exists, so the first call on a fresh
clone runs the core's schematic and says so in its first lines.
