===========================
dac_core of the ambient DAC
===========================

dac_core is the analog core of the ambient-light cancellation DAC. It contains the eight current units and the
reference branch, all drawn from one set of sizes. The decoder, the cascode drivers, the gate-line filter, the
FAST_START switch and the branch that derives VC from IREF belong to the whole block and are not part of dac_core.


Circuit
=======

Units
-----

Every unit is a degenerated NMOS current source. A res_high_po resistor runs from VSS to the source of the main
device (nfet_01v8), and two cascodes (nfet_01v8) sit on the drain of the main device. The output cascode leads to
OUT and the dump cascode leads to DUMP. The main device conducts at every code, and the cascodes only choose where
its current goes.

The cascode gates of a unit are driven in antiphase between VC (on) and VSS (off). Unit 0 has its output cascode
gate tied to VC and its dump cascode gate tied to VSS, so it always feeds OUT. Units 1 to 7 are steered by ON1 to
ON7 and OFF1 to OFF7. The body of every transistor and the substrate terminal of every resistor are on VSS.

Reference branch
----------------

The reference branch is a ninth unit whose main device is diode-connected through its output cascode. REF is both
the gate of the main device and the drain of the output cascode, so the 1 uA fed into REF sets the gate voltage at
which one unit carries 1 uA with its drain held by a cascode. The dump cascode of the branch is kept off (gate on
VSS), so the branch contains the same devices as a unit. In the whole block REF reaches VGF through the gate-line
filter.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - OUT
     - out
     - DAC output. Sinks the current of unit 0 and of every unit k whose ONk is at VC.
   * - DUMP
     - out
     - Takes the current of every unit steered away from OUT. Tied to VDD in the block.
   * - VGF
     - in
     - Gate line of the eight unit main devices, driven from REF through the filter.
   * - REF
     - in
     - Reference input (1 uA). Gate of the reference main device and drain of its output cascode.
   * - VC
     - in
     - Cascode bias. Gate of the output cascode of unit 0 and of the reference branch, and the on level of ONk
       and OFFk.
   * - ON1 to ON7
     - in
     - Output cascode gates of units 1 to 7. VC steers the unit to OUT and VSS blocks that path.
   * - OFF1 to OFF7
     - in
     - Dump cascode gates of units 1 to 7, driven in antiphase to ONk.
   * - VSS
     - supply
     - Ground, lower end of every resistor, body of every device.


Sizes
=====

dac_core now carries the sizes that ``orgel-sizer size`` writes into design/ambient_dac/sizes.toml, and both the
schematic and the layout read them from there:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - Size
     - Drawn as
   * - Main device (nfet_01v8)
     - W/L = 56/8 um
     - Four fingers of 14 um in two halves of two fingers
   * - Output and dump cascodes (nfet_01v8)
     - W/L = 8/1 um
     - Two fingers of 4 um
   * - Degeneration (res_high_po_0p35)
     - 0.35 um by 160 um
     - Sixteen segments of 10 um, eight under each half of the main device
   * - Cascode bias VC
     - 1.105 V
     - A source in the testbenches of dac_core, the middle of the sizer's VC window (1.06 V to 1.15 V)

How the sizer reached them and how its predictions compare with ngspice is in "Sizing the dac_core units". The
rest of this note was written for the start sizes below, and every figure in it was made at those sizes (commit
44ff3ad and earlier) unless it names another run. The start sizes were:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - Size
     - Drawn as
   * - Main device (nfet_01v8)
     - W/L = 80/16 um
     - Four fingers of 20 um in two halves of two fingers, placed point-symmetric about the array centre
   * - Output and dump cascodes (nfet_01v8)
     - W/L = 40/2 um
     - Four fingers of 10 um
   * - Degeneration (res_high_po_0p35)
     - 0.35 um by 160 um
     - Eight segments of 20 um, four under each half of the main device
   * - Cascode bias VC
     - 0.8 V
     - A source in the testbenches of dac_core
   * - Reference current
     - 1 uA
     -

The hand calculation starts from the sheet and end resistance that the Magic generator of the PDK uses
(319.8 ohm/sq over 457 squares, plus two ends of 194.82 ohm), which gives 146.6 kOhm. The SPICE model of the PDK
gives a higher value, as the next sections show.


Hand calculation of the operating point
=======================================

We work out the operating point of one unit at tt, 27 C and 1 uA, with VC = 0.8 V. The equations are the usual
EKV forms for a long device::

   n       = 1 + gamma / (2 sqrt(2 phiF + VSB))
   IS      = 2 n mu Cox UT^2 W/L,   IC = ID / IS
   gm/ID   = 2 / (n UT (1 + sqrt(1 + 4 IC)))
   VT(VSB) = VT0 + gamma (sqrt(2 phiF + VSB) - sqrt(2 phiF))
   VGS     = VT(VSB) + 2 n UT ln(exp(sqrt(IC)) - 1)
   VDSsat  = 2 UT sqrt(IC + 1/4) + 3 UT

Assumptions
-----------

- UT = 25.86 mV at 300.15 K, and Cox = 8.33 fF/um2 from the oxide thickness of the models (4.148 nm).
- The main device falls in the nfet_01v8 bin for L from 8 um to 20 um. From that bin we take mu = 319 cm2/Vs (u0),
  VT0 = 0.522 V (vth0 of 0.519 V at 30 C, the reference temperature of the bin, moved to 27 C by its kt1) and
  gamma = 0.541 V^0.5 (k1). The channel doping of the bin (1.7e17 cm^-3) gives 2 phiF = 0.861 V.
- The 2 um cascode falls in the bin for L from 1 um to 2 um, because the boundary sits exactly at 2 um (ngspice
  reports the same bin). With the length terms of that bin, mu = 299 cm2/Vs, VT0 = 0.535 V and gamma = 0.550 V^0.5.
- The slope factor comes from the body factor alone. Mobility degradation, the subthreshold parameter of the model
  (nfactor) and short-channel terms are left out.
- The resistor is taken at the nominal 146.6 kOhm of the sizes. A second case uses the 166.9 kOhm of the SPICE
  model, worked out below.

Steps
-----

1. Resistor drop. VR = 1 uA x 146.6 kOhm = 146.6 mV. This is also the source-to-body voltage VSB of the main
   device.
2. Inversion coefficient. n = 1 + 0.541 / (2 sqrt(0.861 + 0.147)) = 1.27. With mu Cox = 265 uA/V2 and W/L = 5,
   IS = 2 x 1.27 x 265 uA/V2 x (25.86 mV)^2 x 5 = 2.25 uA, so IC = 0.44. The main device sits on the weak side of
   moderate inversion.
3. Transconductance. gm/ID = 2 / (1.27 x 25.86 mV x (1 + sqrt(2.78))) = 22.9 /V, so gm = 22.9 uS. The EKV form
   (1 - exp(-sqrt(IC))) / (n UT sqrt(IC)) gives 22.2 /V.
4. Gate voltage. VT(VSB) = 0.522 + 0.541 (sqrt(1.008) - sqrt(0.861)) = 0.563 V. The term in IC lowers VGS by 3.6 mV,
   so VGS = 0.560 V and VGF = VR + VGS = 0.706 V.
5. Degeneration. gm R = 22.9 uS x 146.6 kOhm = 3.35. The gate-referred noise and VT mismatch of the main device
   reach the output current divided by 1 + gm R = 4.35. Because the body is on VSS, the source also sees gmb, and
   the factor becomes 1 + n gm R = 5.25.
6. Drain of the main device. The cascode carries the same 1 uA at W/L = 20 with its source at VD. Iterating
   VD = VC - VGS,c gives n = 1.26, IS = 8.4 uA, IC = 0.12, VT(VSB) = 0.605 V and VGS,c = 0.548 V, so
   VD = 0.800 - 0.548 = 0.253 V.
7. Saturation of the main device. VDS = 0.253 - 0.147 = 0.106 V, against a saturation voltage of
   2 UT sqrt(0.69) + 3 UT = 121 mV. By this criterion the main device is 15 mV short of saturation even with OUT
   at 0.9 V.
8. Compliance at OUT = 0.3 V. The output cascode (IC = 0.12) needs about 109 mV across it, so the lowest OUT with
   both devices saturated is 0.253 + 0.109 = 0.362 V. At OUT = 0.3 V the cascode has only 47 mV.

By the hand calculation, therefore, 0.3 V is not reached with the start sizes and VC = 0.8 V. The simulation
below shows how much current this actually costs.

The degeneration resistor in the SPICE model
--------------------------------------------

Every res_high_po instance in the SPICE model has a body of 325 ohm/sq over an effective width of 0.326 um (the
drawn 0.35 um less a narrow-width correction) and an effective length of l + 0.247 um, in series with a head of
718 ohm. A 20 um segment is therefore 20.86 kOhm at 27 C (tc1 of the body is 0.514e-3 per K from 30 C), and eight
segments in series give 166.9 kOhm. A single 160 um device gives 160.2 kOhm, because it carries one head instead
of eight. The layout draws eight separate straight segments joined in metal, and the schematic carries the same
eight segments in series, so the schematic, the extracted core and the run below all hold the 166.9 kOhm. The
nominal of the generator sits 12 % below it.


Hand calculation against ngspice .op
====================================

The run is one scratch deck (unit_op.spice, kept outside the repository), started as ``ngspice -b unit_op.spice``
with ngspice 45 at tt and 27 C. It loads the PDK with ``.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
tt`` and sets ``.option num_threads=1`` and ``.temp 27``. The deck contains:

- The reference branch, fed with 1 uA from a 1.8 V supply into REF, with the main gate and the output cascode
  drain both on REF.
- One unit whose main gate is on REF (no filter) and whose output cascode drain is held at 0.9 V by a voltage
  source on OUT. This unit is the one reported below.
- Two lone resistors fed with 1 uA, one as eight segments and one as a single 160 um device.

Both cascodes have their gate at VC = 0.8 V, and the dump cascodes are left out because they are off. The main
devices are sky130_fd_pr__nfet_01v8 with W = 80, L = 16, nf = 4, and the cascodes have W = 40, L = 2, nf = 4. Each
degeneration resistor is eight sky130_fd_pr__res_high_po_0p35 instances with l = 20 in series. That subcircuit
takes only l and mult, since its width is fixed at 0.35 um. The deck prints the operating point of the unit and
then sweeps OUT from 0.1 V to 1.5 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Hand, 146.6 kOhm
     - Hand, 166.9 kOhm
     - ngspice .op
   * - Resistor (kOhm)
     - 146.6
     - 166.9
     - 166.9
   * - Resistor drop, V(source) (mV)
     - 146.6
     - 166.9
     - 166.9
   * - Slope factor n (ngspice, 1 + gmb/gm)
     - 1.27
     - 1.27
     - 1.23
   * - gm/ID of the main device (1/V)
     - 22.9
     - 22.9
     - 22.1
   * - gm of the main device (uS)
     - 22.9
     - 22.9
     - 22.1
   * - VT at the operating VSB (V)
     - 0.563
     - 0.569
     - 0.567
   * - VGS of the main device (V)
     - 0.560
     - 0.565
     - 0.566
   * - VGF (V)
     - 0.706
     - 0.732
     - 0.733
   * - gm R
     - 3.35
     - 3.82
     - 3.69
   * - 1 + (gm + gmb) R
     - 5.25
     - 5.84
     - 5.54
   * - VGS of the cascode (V)
     - 0.548
     - 0.548
     - 0.547
   * - gm/ID of the cascode (1/V)
     - 27.7
     - 27.7
     - 24.3
   * - Main drain, V(drain) (V)
     - 0.253
     - 0.253
     - 0.253
   * - VDS of the main device (mV)
     - 106
     - 86
     - 85.7
   * - Saturation voltage of the main device (mV)
     - 121
     - 121
     - 58.5 (vdsat)
   * - Unit current at OUT = 0.9 V (uA)
     - 1
     - 1
     - 1.0003

The resistor accounts for most of the gap between the nominal hand calculation and ngspice. With the value of the
model the hand figure for VGF lands within 1.2 mV of ngspice and the drain within 0.1 mV. The measured gm/ID of the
main device is 3.5 % below the hand value, and its body factor is lower than the hand slope factor. The cascode is
further off (24.3 against 27.7 /V), most likely because the hand calculation ignores the subthreshold slope of the
model, and the cascode sits deeper in weak inversion where that slope matters most. The two saturation voltages
differ by definition. BSIM4 reports vdsat from its effective gate drive (about 2 UT plus the overdrive for a long
device), while the hand figure adds the few UT that a device in weak or moderate inversion needs before its current
flattens. The unit current at OUT = 0.9 V is 0.03 % above the reference because the two cascode drains sit at
different voltages (0.9 V against 0.733 V).

Compliance of one unit
----------------------

The sweep of the same run holds VGF with the reference branch and moves OUT alone. The unit current at
OUT = 0.3 V is 0.22 % below its value at 0.9 V, and from 0.3 V to 1.5 V it moves by 0.30 %. Between OUT = 0.3 V
and 0.9 V the main drain moves from 0.245 V to 0.253 V, so the cascode in its linear region still shields the
main device well. The current stays within 1 % of its value at 0.9 V down to OUT = 0.255 V. Every unit sees the
same OUT and VGF, so the fractional change of one unit is, to first order, the change of the full-scale current
that the compliance row judges (the VSS wiring left out).

We also ran the same deck at -20 C and 85 C (unit_op_t-20.spice and unit_op_t85.spice, which differ from
unit_op.spice only in ``.temp`` and the name of the sweep file), again at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 12 16

   * - Temperature
     - VGF (V)
     - V(source) (mV)
     - V(drain) (V)
     - VDS of the main device (mV)
     - gm/ID (1/V)
     - Change from OUT = 0.3 V to 1.5 V (%)
   * - -20 C
     - 0.769
     - 163.6
     - 0.216
     - 52
     - 23.9
     - 0.68
   * - 27 C
     - 0.733
     - 166.9
     - 0.253
     - 86
     - 22.1
     - 0.30
   * - 85 C
     - 0.696
     - 172.3
     - 0.297
     - 125
     - 19.3
     - 0.38

At tt the start sizes reach 0.3 V in the sense of the compliance row (0.30 % at 27 C and 0.68 % at -20 C against
the 1 % limit), but not with the saturation margin that the hand calculation asks for. In the cold the cascode VGS
rises and leaves the main device only 52 mV of VDS.

Compliance of the extracted core over the corners
-------------------------------------------------

``make core-compliance`` runs ``orgel-sizer core-compliance`` on ``build/extracted/dac_core.spice``. It reads the
five corners and the three temperatures of the compliance row from signoff/ambient_dac.limits.toml and makes one
ngspice run for each of the 15 points (two at a time, one thread each). Every run holds code 7, an ideal VC of
0.8 V, 1 uA from the corner's supply into REF, VGF tied to REF and DUMP at the corner's supply, and sweeps OUT from
0.3 V to 1.5 V in 10 mV steps. The figure is the row's: 100 (largest - least current) / current at 0.9 V. The ss and
ff corners load the kit's ss and ff sections with the high and low passive files in place of the nominal ones,
which is how the locked corners are defined. The table below is the output of that command on the layout of this
note.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 16 16 16 16

   * - Corner
     - VDD (V)
     - Temp. (C)
     - I at 0.3 V (uA)
     - I at 0.9 V (uA)
     - I at 1.5 V (uA)
     - Change (%)
   * - tt
     - 1.80
     - -20
     - 7.97093
     - 8.00514
     - 8.02512
     - 0.677
   * - tt
     - 1.80
     - 27
     - 7.98401
     - 8.00204
     - 8.00824
     - 0.303
   * - tt
     - 1.80
     - 85
     - 7.97267
     - 8.00099
     - 8.00343
     - 0.384
   * - ss, high passives
     - 1.71
     - -20
     - 7.91205
     - 8.00911
     - 8.07510
     - **2.036**
   * - ss, high passives
     - 1.71
     - 27
     - 7.95700
     - 8.00518
     - 8.02620
     - 0.864
   * - ss, high passives
     - 1.71
     - 85
     - 7.94844
     - 8.00204
     - 8.00818
     - 0.747
   * - ff, low passives
     - 1.89
     - -20
     - 7.99233
     - 8.00175
     - 8.00692
     - 0.182
   * - ff, low passives
     - 1.89
     - 27
     - 7.99252
     - 8.00093
     - 8.00327
     - 0.134
   * - ff, low passives
     - 1.89
     - 85
     - 7.98283
     - 8.00062
     - 8.00192
     - 0.239
   * - sf
     - 1.80
     - -20
     - 7.98808
     - 8.00219
     - 8.00911
     - 0.263
   * - sf
     - 1.80
     - 27
     - 7.98722
     - 8.00106
     - 8.00388
     - 0.208
   * - sf
     - 1.80
     - 85
     - 7.97268
     - 8.00065
     - 8.00209
     - 0.368
   * - fs
     - 1.80
     - -20
     - 7.92872
     - 8.00959
     - 8.06497
     - **1.701**
   * - fs
     - 1.80
     - 27
     - 7.97071
     - 8.00441
     - 8.02078
     - 0.626
   * - fs
     - 1.80
     - 85
     - 7.97022
     - 8.00174
     - 8.00668
     - 0.456

Two of the 15 points miss the 1 % row, both in the cold. The worst is ss with high passives at -20 C (2.04 %),
where the larger resistor drop and the higher thresholds together squeeze the main device, and the next is fs at
-20 C (1.70 %), where the fs section raises the nfet threshold. Every sweep rises steadily with OUT, so the least
current is at 0.3 V and the largest at 1.5 V. The start sizes therefore do not meet the row, and the sizer, which
is not built yet, will move the operating point. This note changes no size.

The plan ("Ambient-light cancellation DAC and its sizer", section "Budgets", "Compliance") gives 0.95 % for ss at
-20 C and names fs at -20 C as the worst case. We get 0.95 % at ss only with the kit's nominal passives: the same
command with a copy of the limits file whose ss corner has no res and cap entries (``--limits`` pointing at that
copy, run folder ``build/core_compliance_ss_nominal``) read 0.951 % at -20 C, 0.360 % at 27 C and 0.351 % at 85 C.
With the high passives of the locked ss corner, ss is the worst corner.

The swept figure is compared once with a second simulation in pytest
(``test_sweep_agrees_with_three_operating_points``). At tt and 27 C a separate deck takes three .op points at 0.3,
0.9 and 1.5 V, and their currents must agree with the sweep within 2e-5 of their value and the change within
0.005 points.

Mismatch of the core
--------------------

``make core-mismatch`` runs ``orgel-sizer core-mismatch`` on the schematic netlist ``build/netlist/dac_core.spice``.
It is one ngspice run at the tt_mm section, 27 C, ``.option seed=1``, with 40 copies of dac_core in one deck. In
tt_mm every instance draws its own threshold offset (nfet_01v8) and sheet and head resistance (res_high_po), so
the copies are 40 independent samples, the reference branch of each copy included. Each copy has its own ideal
1 uA into REF, VGF tied to REF and OUT held at 0.9 V, and the deck steers units 1 to 7 to OUT one after another.
The current of unit k is I(code k) - I(code k-1), and unit 0 is I(code 0). Each unit is compared with IREF, so
its figure holds the mismatch of the unit and of the reference.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (40 samples, seed 1)
     - Mean (%)
     - Sigma (%)
   * - One unit against the reference, pooled over 320 units
     - +0.041
     - 0.351
   * - Full scale against 8 x IREF
     - +0.041
     - 0.265

The sigma of each unit position lies between 0.279 % (unit 6) and 0.430 % (unit 5). The largest single error is
+1.028 % (unit 5 of sample 5), and the full scale furthest from 8 uA is 7.95371 uA (-0.579 %, sample 4).

We hold the unit's figure against an estimate from the kit's mismatch terms in models_global.spice of the combined
models, with gm/ID = 22.1 /V and 1 + (gm + gmb) R = 5.54 from the .op of the hand calculation above.

- Main device. sw_mm_vth0 of nfet_01v8 is 3.356e-3 V um, so sigma(VT) = 3.356 mV / sqrt(16 x 80) = 93.8 uV. Times
  gm/ID and divided by the degeneration this is 0.037 % of the unit current.
- Resistor. The sheet term of res_high_po (2.06e-2 over sqrt(w l)) gives 0.78 % for one 0.35 by 20 um segment,
  and the head term (6.3e-2 over sqrt(w)) gives 10.6 % on the 718 ohm head. Weighted by their shares of the
  20.9 kOhm segment they give 0.84 %, and eight segments in series 0.30 %. The degeneration passes
  (gm + gmb) R / (1 + (gm + gmb) R) = 0.82 of it, 0.24 %.
- One unit is then 0.245 %, and against its own mismatched reference sqrt(2) times that, 0.347 %, against 0.351 %
  measured. The full scale, eight units over one reference, is expected at 0.260 % against 0.265 % measured.

The resistor sets the spread, and about a fifth of its variance comes from the heads of the eight segments. pytest
repeats this comparison with 16 samples and fails outside 0.7 to 1.4 times the estimate
(``test_pooled_sigma_agrees_with_hand_estimate``).

For the gain_error_mc row, a full-scale sigma of 0.27 % puts the 3 % limit more than ten sigma away from the mean,
so the start sizes need no nine-part reference (the plan draws one where the unit spread exceeds 0.8 %). The
earlier figure in the plan (0.32 % per unit and 0.23 % at full scale, 48 samples) is close to ours.

Layout
======

``orgel-sizer layout`` (``make layout``) writes a Magic Tcl script that draws four device cells with the sky130A
generators, one Magic run in batch, and then places and wires them with klayout.db into
``build/gds/dac_core.gds``. Every size comes from sizes.toml, and the assembly reads the positions of contacts and
terminals from the generated cells, so a new set of sizes needs no change to the script.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Cell
     - Generator and parameters
     - Use
   * - dac_main_half
     - nfet_01v8, w 20, l 16, nf 2
     - Half of a main device, 18 placed
   * - dac_res_half
     - res_high_po_0p35, l 20, nx 6
     - Four straight segments joined in series by met1 jumpers, between two dummy segments, turned to run under
       a main half, 18 placed
   * - dac_cascode
     - nfet_01v8, w 10, l 2, nf 4, no bottom gate contacts
     - Output and dump cascodes, 18 placed
   * - dac_dummy
     - nfet_01v8, w 20, l 1, nf 1
     - One short finger at each end of each row, gate, source and drain on VSS

The resistor segments are drawn straight rather than as the generator's snake. The snake extracts at
L = 152.46 um for a drawn 160 um, because its contact heads are not counted as body, and LVS then disagrees with
the schematic. Straight segments extract at exactly their drawn length.

Floorplan
---------

The main halves form three rows of six columns. Half (r, c) pairs with half (2 - r, 5 - c), so the two halves of
every branch are point-symmetric about the array centre, and the reference takes the centre pair of the middle
row. Each resistor group is turned to run under its own main half, so the main halves and the resistor groups
form two arrays with the same centre and the same pairing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
     - Column 4
     - Column 5
   * - Top
     - 7
     - 3
     - 1
     - 0
     - 2
     - 6
   * - Middle
     - 5
     - 4
     - reference
     - reference
     - 4
     - 5
   * - Bottom
     - 6
     - 2
     - 0
     - 1
     - 3
     - 7

The 18 cascodes sit in one row under the array, the output and dump cascode of each branch side by side, in the
order 7, 5, 3, 1, reference, 0, 2, 4, 6 from the left. The reference pair has its output cascode on the right, next
to that of unit 0, so that VC joins the two gates in met1. The cascodes are not split, because their mismatch
reaches the output current only through the output resistance of the main device.

Every row starts and ends with a one-finger dummy (L = 1 um) at the same distance as the halves are from each
other, so every finger of every main half sees the same neighbour on both sides. Each resistor group holds a
dummy segment on each side of its four active ones, so every active segment lies between two segments.

A p+ tap strip of 0.5 um runs under every resistor row and joins the guard ring. It keeps every n-diffusion within
15 um of a p-tap (LU.2) and carries VSS to the resistor ends and dummies. The ring (0.6 um) surrounds the cell at
0.4 um from the outermost cells, the same distance as the strips keep from the main halves below them.

The assembly (layout/assemble.py) runs in steps: the floorplan, which computes every coordinate, the tracks and a
gap and slot for every line, then place, ring and taps, dummy ties, gates, resistors, tracks, lines and cascodes,
each a function of its own. The layers sit in one map and the widths and spacings in one named table (Rules), and
a via, contact row, track set or line set that cannot fit stops the build with an error.

Wiring
------

- met1: device contacts, one gate bridge over the top gate contacts of each run of halves on the same gate net,
  resistor joins, risers from the resistor ends in the gap left of each half, drain straps of the cascodes and the
  gate ties to VSS.
- met2: twelve tracks over every row of main halves (the drain and the source of each half of that row) and six
  over every resistor row (the midpoint X of each group), all running the full width of the array, the drain
  track of each branch over the cascodes, and the OUT and DUMP buses.
- met3: vertical lines in the gaps between the columns, one per net, joining the tracks of the two halves of a
  branch and running on to the cascodes for the drains. Two VGF lines join the gate bridges of the three rows at
  both ends of the array, and REF runs from the bridge of the reference halves down to the drain strap of its
  output cascode.

The lines are packed into slots of 0.65 um, and the gap between columns follows from the slots that the packing
needs, four at the start sizes, so that no line lies over the poly of either neighbour. In the middle row, where
each branch has both halves, the twelve tracks carry the drain and the source of each half separately, joined by
a short line, so that every drain, source and midpoint node of every branch runs on exactly two full-width tracks.

Metal over the channels
-----------------------

Each half is crossed by the same twelve full-width met2 tracks at the same heights, every via landing sits on a
source or drain stripe or in a gap, and the lines keep off the poly, so the metal over the channel is the same for
every branch. ``orgel-sizer coverage`` reads the built GDS, takes the channel of every main half as poly over
diffusion of its device, and reports the fraction of each branch's channel area that each metal level covers. It
fails when two branches differ by more than 1 % of channel area at any level. pytest runs it on every build, and
on a copy with one met2 strip of 1.02 % of one unit's channel area added, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Branch
     - met1 (%)
     - met2 (%)
     - met3 (%)
   * - Units 0 to 7 and reference, this layout
     - 0.00
     - 18.00
     - 0.00
   * - Unit 0, previous floorplan
     - 0.06
     - 18.08
     - 0.42
   * - Unit 7, previous floorplan
     - 0.06
     - 2.34
     - 0.46
   * - Reference, previous floorplan
     - 0.06
     - 19.57
     - 1.01

In the previous floorplan the met2 tracks ran over the bottom row only, so the coverage fell unit by unit in the
thermometer order (17.24 points from the reference to unit 7). The figures of the previous floorplan are the output
of the same command on the layout of commit 723685d. Every branch now reads the same to the last digit.

The full-width tracks raise the wiring capacitance. signoff's extraction gives 1,959 fF in all, against 1,413 fF
for the previous floorplan. The settling bench of the whole block will show whether it costs anything.

Cuts
----

Every via that the assembly draws is an array of at least two cuts, so that one open cut in silicon costs no
unit, no gate and no drain. The assembly sizes each array from the room of its landing, up to 2 x 2, and stops
with an error when fewer than two cuts fit. Landings on a source or drain stripe, a met1 riser or a met3 line are
two cuts one above the other, because the stripes are 0.23 um wide and the lines 0.33 um. The cut rules come from
one table in the assembly (via.1a to via.5a, m2.4, m2.5, via2.1a to via2.5 and m3.4 of sky130).

``orgel-sizer cuts`` reads the built GDS and follows every current path of every branch from metal polygon to
metal polygon through the via1 and via2 cuts that join them:

- from each drain stripe of the output cascode to OUT (REF for the reference branch),
- from each drain stripe of the dump cascode to DUMP,
- from the drain stripe of each main half to every source stripe of both cascodes,
- from the top gate contacts of each main half to VGF (REF for the reference branch).

It counts the cuts of each hop and fails when any hop of any path holds fewer than two, or when the two ends are not
connected. A GDS without the pin label it needs, without dac_core or that cannot be read stops it with an error.
The same reading runs in pytest on every build. Where two routes join the same ends (the gate bridges of the top
and bottom rows reach VGF through both VGF lines) it counts the shortest. Its output for the current layout
(``make`` then ``orgel-sizer cuts``) is:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Path
     - Hops, in order
     - Cuts in each hop
   * - Output cascode drain to OUT (units)
     - via1
     - 4
   * - Output cascode drain to REF (reference)
     - via1, via2, via2, via1
     - 2
   * - Dump cascode drain to DUMP
     - via1
     - 4
   * - Main drain to the sources of either cascode
     - via1, via2, via2, via1
     - 2
   * - Main gate to VGF, middle and bottom rows
     - via1, via2, via2, via1
     - 2
   * - Main gate to VGF, top row, and to REF
     - none (the labelled bridge)
     -

The previous floorplan had four cuts in every hop. The narrow landings of this one hold the two that the rule asks
for.

The contacts inside the device cells come from the generators of the PDK, which place a column of cuts along each
source and drain stripe (58 licon and 55 mcon on each stripe of a main half, 29 and 27 on each stripe of a
cascode, counted in the built device cells). The cut check starts at the met1 of those cells.

The fault drain_contact_open of the whole layout will remove every cut of one unit's path to OUT at one level, so
that the whole unit is cut. We ran that case once on dac_core, on the previous floorplan. A copy of the GDS with
all four via1 cuts under the output cascode of unit 3 deleted failed the LVS match of ``signoff extract`` (port
OUT lacks one nfet_01v8 source/drain). A copy with three of the four deleted passed ``signoff extract`` and failed
``orgel-sizer cuts`` (one via1 cut on unit 3's path to OUT). Extraction and LVS cannot tell one remaining cut from
four, and the cut check can.

Resistor dummies
----------------

The first and last segment of every resistor group are dummies. Their terminals run in met1 to the tap strip below
the group, the top one through a strap along its own body, so both ends of every dummy are on VSS. In the run of
``signoff extract`` on this layout, the extracted netlist holds 108 res_high_po segments, of which 36 have both
terminals and the body on VSS, and LVS matches 99 devices as before (netgen leaves out devices whose terminals are
all on one net). pytest follows the metal from both terminals of every dummy segment to the VSS pin
(``test_resistor_dummies_tied_to_vss``) and fails on a copy with the tie of one dummy cut.

Area
----

``orgel-sizer layout`` writes ``build/gds/dac_core.area.json`` beside the GDS: the cell's width, height and area,
the count and box area of each part, the fill and the floorplan figures that set them (gap between columns, line
slots, track counts). The sizer can read it with ``orgel_sizer.layout.build.read_area`` to hold its own area
estimate against the generator's for any sizes. The figures of the start sizes are:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - Count
     - Box (um)
     - Area (um2)
   * - Main halves
     - 18
     - 33.12 x 20.92
     - 12,472
   * - Resistor groups
     - 18
     - 24.56 x 5.42
     - 2,396
   * - Cascodes
     - 18
     - 9.70 x 10.59
     - 1,849
   * - Row-end dummies
     - 6
     - 1.83 x 20.92
     - 230
   * - Cell
     -
     - 215.48 x 100.78
     - 21,716

The device cells fill 78.0 % of the cell. The previous floorplan measured 393.83 um by 73.78 um (29,057 um2) and
was 60 % filled, with its 17,391 um2 of device cells (four full-length dummies among them). The whole block, with
its filter element, decoder, drivers and VC branch, must fit 20,000 um2, so the area row stays open: the core alone
is 1,716 um2 over it at the start sizes, and the sizer will have to find smaller sizes.

At the sizer's point (``make layout`` at commit 88e67a0) the cell measures 119.48 um by 86.74 um (10,364 um2) and
is 70.5 % filled: main halves 17.12 x 14.92 um, resistor groups 14.56 x 8.74 um (sixteen segments make them
taller than at the start sizes) and cascodes 3.12 x 4.59 um. Where a candidate's resistor group is wider than its
main half the columns are set by the resistors, so the row-end dummies now keep the gap between two halves from
the outer halves rather than from the edge of the column; at the start sizes and at this point both rules place
them alike. The pytest case that holds the fill at 75 % or more, written for the start sizes, fails at this point and
stays in as a listed miss (test_area_fill, marked xfail). The area row stays open until the whole block is laid
out.


First run of the extracted core
===============================

``make core-steps`` extracts the layout with ``signoff extract signoff/ambient_dac.toml dac_core`` (Magic,
capacitance only) and runs ``orgel-sizer core-steps`` on ``build/extracted/dac_core.spice``. The deck is one
ngspice run at tt and 27 C with one thread. VC is an ideal 0.8 V source, 1 uA flows from a 1.8 V node into REF,
VGF is tied to REF through a 0 V source, OUT is held at 0.9 V and DUMP at 1.8 V. Units 1 to 7 are steered to OUT
one after another. No mismatch is simulated.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Code
     - I(OUT) (uA)
     - Step (uA)
     - Step error (%)
     - I(DUMP) (uA)
     - Sum (uA)
   * - 0
     - 1.00028
     - 1.00028
     - +0.03
     - 7.01029
     - 8.01057
   * - 1
     - 2.00053
     - 1.00025
     - +0.02
     - 6.00883
     - 8.00936
   * - 2
     - 3.00078
     - 1.00025
     - +0.02
     - 5.00737
     - 8.00815
   * - 3
     - 4.00103
     - 1.00025
     - +0.03
     - 4.00591
     - 8.00694
   * - 4
     - 5.00129
     - 1.00026
     - +0.03
     - 3.00445
     - 8.00574
   * - 5
     - 6.00154
     - 1.00025
     - +0.03
     - 2.00299
     - 8.00453
   * - 6
     - 7.00179
     - 1.00025
     - +0.02
     - 1.00153
     - 8.00332
   * - 7
     - 8.00204
     - 1.00025
     - +0.02
     - 0.00006
     - 8.00210

Every step lies within 0.03 % of 1 uA, well inside the 5 % expected, and no step is a miss. The steps are equal
because the run holds no mismatch, and the extracted capacitance does not enter a DC run. I(OUT) + I(DUMP) falls
by 8.5 nA from code 0 to code 7 because a unit steered to DUMP sees 1.8 V on its cascode drain instead of 0.9 V.
The same run on the schematic netlist gives steps of 1.00025 to 1.00026 uA.


Sign-off
========

``signoff run signoff/ambient_dac.toml`` judges dac_core and the specification rows of the whole block. On this
machine (8 cores) the run on the layout of this note ends with ``SIGNOFF OPEN`` in 5.9 s, and in 5.8 s when held
to two cores with taskset.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Check
     - Result
     - What it says
   * - drc
     - pass
     - No violation in the KLayout deck of the PDK or in Magic's full rules. Antenna and density rules are not
       run by signoff for this cell.
   * - lvs
     - pass
     - 99 devices and 20 ports match, in the port order of the configuration.
   * - pex
     - pass
     - 1,959 fF of wiring capacitance, no wire resistance (parasitics "c").
   * - lock
     - pass
     - The limits and the pending list agree with the locked copies.
   * - spec
     - open
     - Every binding row belongs to the whole block, whose benches and layout do not exist yet. Each is listed in
       signoff/pending.
   * - lef, rebuilt, goals, faults
     - N/A
     - No LEF, no rebuilt view, no goal and no fault is configured yet.

Rows added by the second review
-------------------------------

The locked table gained three binding rows of the whole block. dac_core bears on each, but none can be judged
before the block and its benches exist, so all three are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Row
     - Limit
     - Where dac_core stands
   * - gain_error_mc
     - Full-scale gain at OUT = 0.9 V within +/-3 % of 8 x IREF in every one of 40 mismatch samples.
     - The reference's own mismatch enters the gain whole, which DNL and INL cannot see. The spread of dac_core at
       its start sizes is given under Mismatch below.
   * - temperature_step
     - Full-scale gain within +/-3 % 60 s after a 20 K temperature step inside -20 to 85 C, with VGF starting at
       its settled value for the old temperature.
     - With VGF held at its 10 C value and the circuit at 30 C, dac_core read +5.3 % at tt (second review, case
       1), so the gate-line filter of the block must bring VGF back within 60 s.
   * - power_up
     - Full-scale gain within +/-3 % 0.1 ms after FAST_START falls, with VGF and OUT starting at 0 V and
       FAST_START held high until 1 ms after OUT reaches 0.9 V.
     - Needs the FAST_START switch and the filter of the block, which do not exist yet.
