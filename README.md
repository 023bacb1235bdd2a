# HODAL

HODAL is a Tcl sizing tool for low-supply, temporarily boosted dynamic comparators (the temporarily
boosted stacked analog latch, TB-STAL) on SKY130, proved on the comparator it sizes and on the shaper OTA
in front of it. It is for detector-readout groups whose charge-sensitive amplifier and CR-RC shaper feed a
small flash converter at 1.0 V, with the comparators beside the channel's digital logic.

The project holds the first central cells: a hand-sized TB-STAL slice (the sizes the tool will write
later, in the same form), its netlists, its Magic Tcl layout, the tpd and boost benches, which judge
every decision at the steady state of the boost and the boost's peak over every cycle from power-up,
the lean-boost study, and the sign-off configuration.
The slice is the third cut, the lean boost: the boost capacitor's bottom plate and the precharge
switch's gate hang on the clock, a divider capacitor sets the boost, VDDB is precharged from a
regulated rail VDDR, and the latch nMOS have their own body VBL. VDDR and VBL are ports of the slice.
The bank's clock driver, regulator and body bias source are cells not built yet, so every slice bench
takes a model of each from benches/models.sp. The regulator model draws 40 uA from the rail, which the
regulator cell must also do, because the slices leak into the rail while the clock stands low.

The project also holds the sizing tool's core: the `hodal` command reads its spec file, builds gm/ID,
capacitance, noise and mismatch tables from ngspice runs of the kit's models, and answers device
look-ups from them. docs/design.md explains the slice, its ports, conditions and figures, and
docs/tool.md the tool, its spec file and its tables. The sizing search (`hodal size`) is a later step.
Every part not built yet is a row of the open-item list, `signoff/pending`.

## Tools it needs

- ngspice 45 (one thread a run), Magic 8.3, netgen, KLayout, tclsh 8.6 with tcllib, python3 (3.11 or
  later, for reading the locked limits), GNU make, and the SKY130 process kit (sky130A) under `$PDK_ROOT`.
- `signoff`, the project's sign-off command, which this machine provides. It runs DRC (Magic and the
  kit's KLayout deck), LVS (Magic and netgen), R+C extraction, the benches over the 21 corners on the
  extracted netlist, the planted faults and the lock. HODAL does not wrap or replace it. Only a sign-off
  run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
  is on the open-item list.

## Commands

On a fresh machine:

    make          # the main job: rebuild the slice's views from design/tbstal.sizes (netlists and layout),
                  # then print its sizes and the lean-boost study's row for the attempt with the same sizes
                  # and bench models, or say that no attempt ran them
    make test     # the tests and the sign-off run (tests/run); prints the open items and 'N passed, N failed'

Also: `make views` (netlists and layout from the sizes file, without re-sizing), `make layout` (the
layout into build/layout, with the slice's footprint as written to GDS), `make signoff` (the sign-off run alone), `make study` (the lean-boost study: runs
every attempt of lib/hodal/study/attempts.tcl on the schematic on `JOBS` cores, default 4, and rewrites
docs/study-lean-boost.md; runs whose netlists, models, deck and configuration have not changed are
kept), `make lut` (the device tables of spec/tbstal.spec into build/lut on `JOBS` runs), `make parasitics`
(each inner net's capacitance on the schematic and extracted, extracted over schematic delay, and the
compact layout's targets, into docs/parasitics.md; it needs the extracted slice of `signoff extract
signoff/tbstal.toml tbstal_slice` and a sign-off report of the same drawing, which gives the area).

The tool's own command is `bin/hodal` (`bin/hodal help`): `hodal lut` builds the tables, `hodal query`
looks up a device at a bias, the VGS and width for a gm/ID and a current, or its mismatch.

`make layout` stops with one line when `$PDK_ROOT` holds no sky130A Magic startup file, because Magic
would otherwise draw with its default technology. The sizes reader refuses a device or key given
twice, a cell other than the topology's and a width or length off the 0.005 um drawing grid.

CI (`.ci/run`) installs what it uses, runs `make test`, prints the wall and processor time of each unit
file, each test script and the sign-off run, then the run time of each sign-off check, the open items
(`signoff/pending`), and closes with `N passed, N failed`.

## Files

| path | what |
|---|---|
| bin/hodal | the sizing tool's command |
| spec/tbstal.spec | the tool's input: conditions, corners, targets with design margin, device choices, table grids |
| design/tbstal.sizes | the slice's sizes, a Tcl dict read as data |
| lib/hodal/ | spec reader, ngspice runner, device tables and look-ups, sizes reader, netlist writer, figures reader, the TB-STAL topology, the lean-boost study and its attempts, the parasitics table |
| cells/ | netlists written from the sizes file (generated; `make views`) |
| layout/ | Magic Tcl: rules, drawing procedures, one script a leaf cell, the slice tiler |
| benches/ | ngspice decks: tpd, boost, and the bench models of the bank's clock driver, regulator and body bias source |
| signoff/ | the sign-off configuration, the locked limits (copies of the lock, never edited) and the open-item list |
| tests/ | unit tests, layout tests, bench tests on a behavioural stand-in, planted faults, the test runner and its steps |
| docs/ | the slice's design and figures, its parasitics, the tool and its tables, the lean-boost study, the budget, the review table |

## Specification

The limits are locked in `signoff/tbstal.limits.toml` (and the rivals' and the shaper OTA's files) and
are never eased. The slice's conditions and the definitions of its figures are in the TB-STAL slice
page, sections Conditions and Figures.
