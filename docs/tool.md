# The sizing tool

`hodal` is the command of the sizing tool. Today it reads its spec file, builds device tables from
ngspice runs of the kit's models and answers look-ups from them. The sizing search and the predictions
come next and will use these look-ups. Until then design/tbstal.sizes is written without the tool, and the netlist
writer (`make netlist`) turns it into the cells' netlists.

## Commands

    bin/hodal help
    bin/hodal lut   [--spec FILE] [--out DIR] [-j N] [--corner NAME ...] [--device NAME ...]
    bin/hodal query DEVICE --l L --vgs V --vds V [--vbs V] [--corner NAME]
    bin/hodal query DEVICE --l L --gmid G --id A --vds V [--vbs V] [--corner NAME]
    bin/hodal query DEVICE --l L --w W --mismatch [--corner NAME]

`make lut` builds every table of spec/tbstal.spec at its corners on `JOBS` runs (default 4). A query
builds the tables it needs first. For example, the width of the input pair for gm/ID 15 /V and 20 uA
at L 0.15 um, VDS 0.5 V, at tt:

    $ bin/hodal query nfet_01v8 --l 0.15 --gmid 15 --id 20e-6 --vds 0.5
    nfet_01v8 at tt, L 0.15 um
    VGS                  0.7623  V
    W                     3.813  um
    fingers                   4  of 1.0 um
    ...

Every bad input (an unknown command or option, a missing value, a bad number, a garbled spec, a look-up
outside the tables) gives one line on standard error and exit status 1. A failed table build leaves
nothing behind in the table folder.

## The spec file

spec/tbstal.spec is the tool's input. It is a Tcl list of keys and values, read as data and never
sourced; lines that begin with `#` are comments. Every key is required and no other is accepted. A bad
key, a missing key, a number that is not a plain decimal or a value out of its range is an error naming
the file, the line and the key.

| key | what it holds |
|---|---|
| kit | the process kit under PDK_ROOT (sky130A is the only one the tool knows) |
| cell | the cell the spec sizes |
| conditions | vdd, vcm, clock_mhz, edge_ps, load_ff of the specification |
| corners | the corners the tables are built at: process, vdd and temperature of each |
| targets | each a `max` or `min` bar, named as the specification's row and tighter than its limit by the design margin |
| devices | the device kind of each role in the slice (pair, tail, latch_n, latch_p, reset, switch, driver_n, driver_p, boost_cap) |
| tables | for each MOS kind, the allowed lengths and the body-bias grid |
| grid | the finger width of every table, and the VGS, VDS and noise grids |
| mismatch | the widths, samples a point, seed and bias of the mismatch table |

Today's targets are 10% inside the limits (tpd 540 ps, energy 180 fJ, noise 1.35 mV, calibration
residual 1.8 mV, vstep 2.7 mV) and 50 mV under the 1.5 V boost ceiling. tests/unit/spec.test reads the
locked limits file and fails when a target is looser than its limit, names a row the limits do not have,
or when a corner differs from the limits' corner of the same name.

## Tables

A table holds, for one device kind at one corner, one finger of the spec's finger width (1 um) with
its source at 0 V, swept over VGS and VDS at each allowed length and body bias. The deck loads only the
kit's global parameters and the device's own corner and mismatch files; a point of the table equals a
direct operating point through the kit's whole library. All voltages are magnitudes, so a pMOS table
reads like an nMOS one, and the body bias is positive in the forward sense.

| quantity | unit | definition |
|---|---|---|
| id | A/um | drain current |
| gm, gds, gmb | S/um | transconductances and output conductance |
| cgg | F/um | gate capacitance, intrinsic and overlap |
| cgd | F/um | gate-to-drain capacitance, intrinsic and overlap |
| cdd | F/um | drain capacitance with gate, source and body held: intrinsic, overlap and the drain junction |
| vth | V | threshold voltage at the bias, as the model reports it |
| sid | A^2/Hz/um | the channel's thermal-noise density (the model's thermal part alone, without flicker noise) |

The drain and source areas and perimeters are those of a finger with 0.29 um of diffusion beside the
gate. The grids are VGS 0 to 1.8 V in 25 mV steps and VDS 0.05 to 1.8 V in 50 mV steps; the noise grid
is VGS 0 to 1.8 V in 50 mV steps and VDS 0.1 to 1.8 V in 100 mV steps. nfet_01v8, the input pair's kind,
has body bias -0.2 to +0.4 V in 0.1 V steps; nfet_01v8_lvt and pfet_01v8_lvt are tabled at zero body
bias. The allowed lengths are 0.15, 0.18, 0.25, 0.35, 0.5 and 1.0 um for the nMOS kinds and 0.35, 0.5
and 1.0 um for pfet_01v8_lvt.

The mismatch table holds the sigma of vth (mV) and of the drain current (% of its mean) of one device
at |VGS| = |VDS| = 0.6 V, for widths 0.42, 1, 2, 4 and 8 um at every allowed length, from 40 instances
with the kit's mismatch models switched on. Every point draws with the same seed, so the table's
sampling error is common to all its points and does not ripple between them.

Tables go into build/lut/CORNER/DEVICE (never committed) with a manifest that holds their key: a hash
of every deck, the model files and the table builder. A table whose key has not changed is kept.
One build runs in a table folder at a time. A second `hodal lut` on the same folder waits for the
first, for at most 1800 s, and then keeps the tables the first built. The lock file `.lock` holds the
builder's process id, and a lock whose process has ended is taken over. A lock that holds something
other than a process id, or stays empty for 5 s, stops the build with one line. A builder writes its
process id as soon as it makes the lock, so an empty lock that lasts was left by a build that stopped.

## Look-ups

A look-up between grid points is bilinear in VGS and VDS and linear in body bias, on the logarithm of
id, gm, gds and sid, which span decades over the VGS grid. Lengths are not interpolated: the kit's
models are binned in L, and a look-up at a length the table does not hold is an error listing the
allowed ones. The VGS for a gm/ID is found on the strong-inversion side of the curve with tcllib's
regula falsi; the width is then the current over id per um, rounded up to whole fingers for the
netlist. The mismatch look-up interpolates sigma times sqrt(W L) along the width.

## Accuracy

tests/unit/lut.test holds the tables to a second simulation through the kit's whole library on every
CI run, and prints each compared figure:

| check | points | tolerance |
|---|---|---|
| a grid point against a direct operating point (id, gm, gds, gmb, vth) | nfet_01v8 at zero and 0.2 V forward body bias and at L 1.0, nfet_01v8_lvt, pfet_01v8_lvt | 1% |
| a point between grid points in VGS, VDS and body bias (id, gm) | nfet_01v8 at L 0.15 and 0.5, pfet_01v8_lvt | 3% |
| cgg, cgd and cdd against an AC analysis of the same finger | nfet_01v8 at L 0.15 and 1.0, pfet_01v8_lvt | 2% |
| sid against the output noise of the finger on a noiseless 1 kOhm load at 10 GHz | nfet_01v8 at L 1.0, pfet_01v8_lvt | 3% |
| sigma of vth at W 8 um, L 1 um against the kit's vth0 coefficient over sqrt(W L) | all three kinds | 30% |

By sense, gm/ID is above 20 /V 250 mV below the threshold and below 10 /V at VGS 1.2 V for all three
kinds, forward body bias lowers vth and raises the current, and a higher gm/ID asks for a lower VGS and
a wider device.

Run: `tclsh tests/unit/lut.test` at commit 49cb9bf, 2026-12-23 (59 of 59 cases passed). The grid
points, the capacitances and the noise density agree with the second simulation within 0.02%, 0.02% and
0.41%:

| check | largest deviation |
|---|---|
| grid points (id, gm, gds, gmb, vth) | under 0.01% |
| between grid points (id, gm) | -0.35% id and -0.44% gm (pfet_01v8_lvt at VGS 0.6375 V, VDS 0.325 V) |
| cgg, cgd, cdd against AC | -0.02% (cdd of nfet_01v8 at L 1.0) |
| sid against the loaded finger | -0.41% (nfet_01v8 at L 1.0) |
| sigma of vth against the kit's coefficient | +11.9% nfet_01v8, +0.1% nfet_01v8_lvt, +26.3% pfet_01v8_lvt |

The mismatch check is loose because 40 samples leave about 11% sampling error on a sigma and the kit
varies more than vth0 per instance. The pfet_01v8_lvt figure sits 3.7 points inside its bound; as every
point of the table shares the seed, the whole pfet_01v8_lvt table likely reads high by a similar share.
