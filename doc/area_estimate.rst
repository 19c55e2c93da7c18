=========================
Area estimate of dac_core
=========================

The sizer holds the area of dac_core for every candidate it tries, and the verify step compares that area with
the built GDS. ``orgel_sizer.layout.estimate`` gives the box that ``orgel-sizer layout`` would build for a set
of sizes, without running Magic, in about 2 ms a call. It refuses, with the layout writer's own message, every
set of sizes that the layout writer refuses.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Function
     - Result
   * - ``estimate(sizes)``
     - dict with ``width_um``, ``height_um``, ``area_um2``, ``device_area_um2``, ``fill``, ``parts`` and
       ``floorplan``, the same figures as build/gds/dac_core.area.json, with the column and row pitch added
   * - ``check_drawable(sizes)``
     - None, or ``ToolError`` with the reason the layout writer would give
   * - ``floorplan(sizes)``
     - the ``assemble.Plan`` of the layout writer on the modelled cells

``sizes`` is a ``sizes.Sizes``. A set that the sizer builds itself first passes the checks of ``sizes.parse``,
so an nfet_01v8 longer than 20 um is refused here as it is when the layout writer loads a sizes.toml. From the
command line, ``orgel-sizer area --sizes FILE`` prints the dict.


Model
=====

The estimate draws no layout. It models the four device cells that Magic draws for dac_core (the main half,
the row-end dummy, the cascode and the resistor group) from the parameters of ``magic.device_params``, places
the modelled shapes into a klayout.db layout under the same cell names, and then runs the layout writer's own
``assemble.read_parts``, ``assemble.floorplan`` and the check of the contact rows of the ring and tap strips.
Every limit and every figure of the floorplan therefore comes from the code that builds the GDS, and only the
device cells are modelled.

A cell is modelled by its box and by the shapes that ``read_parts`` reads: the merged diffusion, poly and
met1. The formulas follow ``sky130::mos_draw``, ``mos_device``, ``res_draw`` and ``res_device`` of
sky130A.tcl step by step, in Magic's 5 nm units:

* nfet_01v8: finger pitch, diffusion and met1 stripes from the gate length and the contact rules, gate straps
  over the poly contacts, and the cell shifted down by half the difference of its top and bottom reach when it
  has no bottom contacts (the cascode). Interleaved gate contacts (l below 0.26 um with several fingers) and the
  stretched pitch below l = 0.185 um are included.
* res_high_po: segments at w + 0.48 um, the length reduced by l_delta (0.08 um at each end), and the end
  contacts with their met1 terminals.
* Cell box: the n+ implant (0.125 um around the diffusion) at the sides of an nfet, the npc layer over a row of
  poly contacts (0.185 um from the contact centre), and the poly end on a side without contacts. A resistor's
  box is its rpm layer, 0.2 um around the poly with every piece at least 1.27 um wide.

The parameters are written with six significant digits, as ``magic.script`` writes them, and every distance is
rounded as Magic rounds it: divided by its output scale, which Magic keeps in single precision
(0.004999999888 um), and rounded half away from zero. A width of 12.645 um thus gives a half-width of 6.325 um.

The model holds for m = 1, no guard ring, full contact and via coverage, w of at least 0.29 um and straight
resistor segments, which is how ``magic.device_params`` draws every cell. Any other generator parameter makes
``cell_shapes`` fail rather than guess.

The core's box is the guard ring grown by the 0.125 um of its p+ implant, the outermost shape of dac_core.


Accuracy and speed
==================

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Comparison
     - Result
   * - Modelled cells against the cells that Magic 8.3.629 drew: 52 cells in one run, with l from 0.15 to
       20 um, 1 to 8 fingers, every resistor width and sizes off the 10 nm grid
     - every merged diffusion, poly and met1 box and every cell box identical to the nm
   * - ``orgel-sizer area-sweep``, 347 sets of sizes, each built with ``orgel-sizer layout``
     - 88 built, each with the same width and height as the estimate (area error 0.000 %). The other 259
       were refused, each by the estimate with the same message.
   * - Time per call of ``estimate`` over the 347 sets, 20 calls each, one core of the build machine
     - 1.9 ms mean (2.8 ms at most) where the sizes are accepted, 1.5 ms where they are refused

The tests (tests/test_estimate.py) repeat the cell comparison and the area comparison for the committed sizes
and three cases in tests/cases (small devices at the least main width, large devices, and sizes off the grid),
and hold two refused cases against the layout writer.

The sweep must be run again whenever the generator, the kit, Magic or the assembly change, because the model
then no longer follows them. It takes about 2.5 minutes on two cores and writes build/area-sweep/sweep.json.


Sizes that the layout writer accepts
====================================

``sizes.parse`` already limits every nfet_01v8 to w of at least 0.42 um and l from 0.15 to 20 um, the
resistor to a kit width and a segment of at least 0.5 um, the main fingers to an even number and the resistor
segments to a multiple of four. The layout writer then accepts a set of sizes only where all of the following
hold.

* The main device has exactly four fingers, because ``read_parts`` expects three met1 stripes on each half.
* The cascode has an even number of fingers, so that its sources and drains alternate with a source stripe at
  each end.
* The main w per finger is at least 12.65 um, because the twelve met2 tracks at 0.95 um pitch, with the S
  join below them, must fit over the source and drain stripes. Since Magic rounds the half-width, 12.645 um
  builds and 12.644 um does not.
* A resistor group holds its six met2 tracks, which needs at least eight segments at w = 0.35 um.
* The row of 18 cascodes, 1.2 um apart, is no wider than the array with its end dummies. With the four line
  slots that every built point used, this is close to 3 Wc <= S - 0.98 um, where Wc is the width of a cascode
  cell (fingers x (l + 0.29 um) + 0.54 um) and S the wider of the main half (2 l + 1.12 um) and the turned
  resistor group (segment_l + 4.56 um). At the start sizes (80/16 um main device, 8 x 20 um resistor), a
  four-finger cascode may be at most 2.25 um long.
* The drain tracks of the cascodes fit inside their diffusion, which needs (n - 1) x 0.95 um <= w - 1.2 um for
  n packed tracks. The packing gave two to four tracks, so the least cascode w lies between 2.15 and 4.05 um
  depending on the other sizes.

The line slots (at most eight) and the contact rows never limited a point of the sweep.

The sweep stepped one size at a time away from the start sizes, then took 150 random sets over the whole
spread and 150 inside the structure above (four main fingers, main w of at least 12.65 um, an even number of
cascode fingers, eight segments or more), every size drawn at 1 nm. The spread covers main w from 6 to 40 um and l from 2 to 20 um,
cascode w from 2 to 10 um, l from 0.5 to 4 um and 2 to 8 fingers, and 4 to 16 segments of 5 to 40 um at
w = 0.35 um.

.. list-table::
   :header-rows: 1
   :widths: 70 15

   * - Outcome of the layout writer
     - Points
   * - built
     - 88
   * - the cascode row is wider than the array
     - 131
   * - an odd number of cascode fingers (cascode stripes even)
     - 64
   * - the resistor tracks do not fit (four segments)
     - 26
   * - the main tracks do not fit (main w below 12.645 um)
     - 24
   * - the drain tracks do not fit over the cascodes
     - 11
   * - main fingers other than four
     - 3

Built points had main l from 2.17 to 20 um, cascode w from 2.2 to 10 um, cascode l up to 4 um and 2, 4, 6 or
8 cascode fingers, and areas from 13,400 to 41,100 um2. Note that a main device short enough for a small core
also narrows the array, so it refuses cascodes that a longer main device accepts.
