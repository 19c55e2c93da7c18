===========================
Characterisation of the kit
===========================

The sizer knows the kit only through its own ngspice runs. `make char` runs three steps on sky130A
(libs.tech/combined/sky130.lib.spice) and writes their results into build/char, where the sizer reads them.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Step
     - Runs
     - Output
   * - characterise
     - one ngspice process a corner (tt, ss, ff, sf, fs), each sweeping both devices at every length and
       temperature in one deck
     - build/char/CORNER.npz, the gm/ID tables
   * - match
     - one tt_mm process with a hundred pairs of each of five geometries of nfet_01v8, pfet_01v8 and res_high_po
     - build/char/match.json, the Pelgrom coefficients with their fit residuals
   * - noise
     - one process a corner with biased single devices at several L, W and currents, and a lone resistor
     - build/char/noise.json, gamma and the flicker coefficient and exponent

Every run has its own folder under build/char/run, one thread (``num_threads=1``) and a fixed grid or seed, so
it is bounded by its count of points. The corners run in parallel, one process a core. A corner that fails
leaves no table behind, and an older table of that corner is removed before the run starts.


gm/ID tables
============

Sweep
-----

Each corner's deck holds one nfet_01v8 and one pfet_01v8 of every length, all 10 um wide. One DC sweep steps
VGS (inner) and VDS, and the control section repeats it for every VSB and temperature, writing one binary raw
file each time. The pfet sees the same magnitudes as the nfet, with every sign turned by voltage-controlled
sources of gain -1, so both devices share one set of axes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Axis
     - Points
   * - temperature
     - -20, 27 and 85 C
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16 and 20 um (every bin edge of the kit,
       and points inside the bins)
   * - VSB
     - 0 to 0.8 V in steps of 0.2 V
   * - VDS
     - 0.05 to 1.8 V in steps of 0.05 V
   * - VGS
     - 0 to 1.8 V in steps of 0.025 V

That is 15 sweeps of 2,628 points over 32 devices for each corner. One corner took 12 to 16 s on one core in
`make char`, with a peak of 77 MiB, and its table is about 19 MB.

Quantities
----------

The quantities are taken from the BSIM4 element inside the kit's subcircuit (its ``id``, ``gm``, ``gds``,
``vdsat`` and ``cgg``) and stored as magnitudes, shaped (device, temperature, L, VSB, VDS, VGS).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Name
     - Unit
     - Quantity
   * - id_w
     - A/um
     - drain current over the drawn width
   * - gm_id
     - 1/V
     - transconductance over drain current
   * - gds_id
     - 1/V
     - output conductance over drain current
   * - vdsat
     - V
     - saturation voltage of the model
   * - cgg_w
     - F/um
     - total gate capacitance over the drawn width

Each file also holds its axes, the path of the kit's model library and a SHA-256 digest over the library and
every file that the corner's section includes. ``Tables.check_digest`` refuses a table made from other model
files.

Interpolation
-------------

``orgel_sizer.table.Tables(folder).at(corner, device, temp, l, vds, vsb, vgs=... or gm_id=...)`` returns every
quantity at one point. It interpolates linearly in temperature, VSB, VDS and VGS, in log L along the length,
and in log ID/W for the current, so that a subthreshold point between two VGS steps is not overstated. Given
gm/ID instead of VGS, it takes the crossing at the highest VGS, because the short pfet's gm/ID curve has a
second hump at low VGS (below), where the current is leakage rather than channel current. A point outside any
axis is refused with a message that names the axis and its range, and so is a gm/ID above the greatest or below
the least value of the curve at that point.

Plots at tt
-----------

Both plots are made by `make char` (``orgel-sizer char-plots``) from build/char/tt.npz and are committed as
generated files. Each PNG carries that notice in its description field.

.. image:: figures/gm_id_nfet_tt.png

.. image:: figures/gm_id_pfet_tt.png

What the tables show at tt, 27 C, VDS = 0.9 V and VSB = 0:

- The greatest gm/ID of the nfet is 30.7 1/V at L = 0.15 um and 26.8 to 27.3 1/V from 0.5 to 20 um.
- The greatest gm/ID of the pfet is 30.4 to 31.8 1/V from 0.5 to 20 um. At 0.15 um it peaks at 25.2 1/V at
  VGS = 0, falls to about 14 1/V and rises again to about 15.5 1/V near 0.65 V before the channel takes over.
- The pfet from 0.5 um up has a shoulder near 17 1/V between about 0.9 and 1.05 V.
- At 8 and 20 um the tables give the same gm/ID curve for each device (equal to four digits), while ID/W
  differs. Both lengths lie in the kit's last length bin.

Checks
------

pytest (tests/test_char.py) holds these comparisons:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point (tt, 27 C, L = 2 um, VDS = 1.2 V, VSB = 0.2 V)
     - Table against direct .op
     - Tolerance
   * - nfet, VGS = 0.95 V (ID = 79.57 uA)
     - ID and gm equal to 1e-7
     - 1 %
   * - pfet, VGS = 1.3 V (ID = 9.023 uA)
     - ID and gm equal to 1e-7
     - 1 %
   * - nfet between grid points in L, VDS, VSB and VGS (L = 2.5 um, VGS = 0.7125 V, VDS = 1.15 V, VSB = 0.3 V)
     - ID -2.1 %, gm -1.9 %
     - 4 %

The first two are grid points, and the two voltages differ, so a swapped axis or sign fails. The third shows
the error of the grid itself in moderate inversion. Further tests read synthetic tables whose quantities are
linear in every axis (log L for length), where interpolation must be exact, and check every refusal just past
each end of every axis, the gm/ID search on two humps of unequal height in both orders, and a missing,
truncated, garbled, incomplete or foreign table. A deck error, an error line in a run that exits with 0, a
missing or truncated raw file and a raw file whose inner sweep is not VGS each fail.

Benchmark
---------

`make char-benchmark` runs the same sweep twice over one pool of workers: once as the five processes of
characterise, and once as fifteen processes, one a corner and temperature, each loading the library for itself.
The tables of the two must agree, and do. The peak memory is the kernel's high-water mark of each ngspice
process, read while it prints (the rusage of a child counts the pages of the large Python parent).

Run: ``taskset -c 6,7 orgel-sizer char-benchmark --jobs 2`` on this machine (8 cores, the run held to two of
them, other work running on the rest).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Mode
     - Processes
     - Wall time
     - Process time
     - Peak memory of one process
   * - One process a corner (characterise)
     - 5
     - 49.9 s
     - 85.4 s
     - 77 MiB
   * - One process a corner and temperature
     - 15
     - 70.1 s
     - 134.5 s
     - 77 MiB
   * - Ratio
     -
     - 1.40
     - 1.58
     - 1.00

With two workers both modes hold two processes at once, so their peak together is about 154 MiB in each. The
whole gain is the ten loads of the library that the split run repeats, about 3.5 s each. An earlier run of the
same command gave 1.57 for the wall time, with other work on the machine.
