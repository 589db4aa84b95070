## capm.10 bench gave no value

The first capm bench in signoff/core.toml ran the deck on build/layout/core.gds and printed `markers = 0`, and
signoff refused the figure: "the command of bench capm never read $SIGNOFF_NETLIST, so its figures are not this
circuit's" (`signoff sim signoff/core.toml capm`). The bench now takes the cell to check from the one
subcircuit of that netlist and passes it to the deck, which fails when the layout has no such cell.

## make restart-hazard failed with no message on the extracted core

The target copied benches, circuits, cruvel and signoff into build/hazard, but not build/layout, so once the
core had a layout key every run stopped with "there is no file build/layout/core.spice". Its output went through
a pipe into grep, which found no level and failed the target without a word. The target now depends on extract,
copies build/layout into the copy, keeps signoff's log in build/hazard/restart.log and fails with signoff's
status. On the extracted core at tt (`make restart-hazard` on 3423751) the low level is 1.2885 mA 50 ns after
the restart and 1.0986 mA after 100 ns.

## Start-up bench lost its vdd crossing

The first run of benches/startup.sp at tt stopped with 'vector vdd_90_s is not available' (`signoff sim
benches/records.toml startup --corner tt`). After `linearize` the current plot is the linearized one, which
holds none of the transient's measures. The deck reads it as tran1.vdd_90_s and returns to tran1 before its
last measures.
