===============
The ambient DAC
===============

ambient_dac is the 3-bit ambient-light cancellation DAC of the PPG read channel. It sinks (code + 1) x IREF
at OUT, so codes 0 to 7 give 1 to 8 uA with the 1 uA reference. The block contains dac_core (the eight steered
units and the reference branch, described in "dac_core of the ambient DAC"), and around it the decoder, the
fourteen cascode-gate drivers, the branch that derives the cascode bias VC from IREF, the gate-line filter from
the reference gate to VGF, and the FAST_START switch. Every device is an nfet_01v8, pfet_01v8,
res_high_po_0p35, cap_mim_m3_1 or cap_mim_m3_2 of the kit, drawn by us. No standard cell of the kit is used.

The schematic design/ambient_dac/ambient_dac.sch and the symbols ambient_dac.sym and dac_core.sym are written by
``orgel-sizer schematic`` from design/ambient_dac/sizes.toml, and xschem netlists them into
build/netlist/ambient_dac.spice. The whole block is not laid out yet, so every row below is judged on that
netlist.


Circuit
=======

Decoder and drivers
-------------------

The decoder is static CMOS on VDD and forms the complement of each thermometer line first (NT1 to NT7, low when
the code is k or more), then Tk with an inverter. NT1 is a three-input NOR, NT2 a two-input NOR, NT3 an AOI21
(not (B2 + B1 B0)), NT4 an inverter of B2, NT5 an OAI21 (not (B2 (B1 + B0))), NT6 and NT7 NAND gates.

Each unit k of 1 to 7 has two drivers supplied from VC and VSS. The driver of the output cascode gate ONk
inverts NTk, so ONk is at VC exactly when Tk is 1. The driver of the dump cascode gate OFFk inverts Tk, so OFFk
is at VC when Tk is 0 and at VSS when Tk is 1. The PMOS of every driver has its n-well on VC. A driver pulls up
through a short 1 um PMOS and pulls down through a 0.42/2 um NMOS, so the gate that turns on rises before the
other one falls and the main device's drain is never left without a path (make before break).

VC branch
---------

VC is set by a replica of a unit carrying a little less than its own saturation current, so it follows corner
and temperature as the units do. It runs from 0.965 V (ff, 85 C) to 1.140 V (ss, -20 C).

- A PMOS mirror on VDD takes its input from a half-scale replica of a unit (two main-device fingers of 14/8 um
  with its gate on IREF and a 32-segment res_high_po source resistor), and delivers 9/10 of that current into
  VC. The mirror devices are long (fingers of 0.5/20 um), so their transconductance, and with it their noise
  current, is low for the current they carry.
- VC is the gate and drain of a diode-connected copy of the unit cascode (2 x 4/1 um). Below it sit 28 segments
  of 20 um of res_high_po and a second half-scale replica with its gate on IREF, whose main device then runs
  just inside triode.
- Two nfet capacitors of 25/20 um (about 8 pF) hold VC while the drivers charge the cascode gates at a code
  step.

Both replicas take their gate from IREF, the reference gate, and not from VGF, so the noise on their drains and
sources does not couple onto the filtered gate line through their gate capacitance (section "Noise").

Gate-line filter and FAST_START
-------------------------------

The filter element is a chain of four pfets in series from IREF to VGF, each in the n-well tied to IREF. Their
gates sit on VPB, the common gate and drain of a replica made of 64 devices of exactly the element's size (1/4 um,
one finger each) in parallel, with source and well on IREF. The replica carries a bias of 21 pA to 31 pA over the
15 points (section "Resistance and time constant"), which comes from a tap of one 0.5/20 um finger on the PMOS
mirror gate (one tenth of the mirror input current) and an NMOS mirror of eight 10/4 um fingers into eight 1/16 um
in series. At -20 C and 27 C, where the channel sets the resistance, each 1/4 um element conducts like one replica
device at zero drain voltage, with a channel resistance of UT over 1/64 of the bias, and the element on VGF, twice
as wide, like two. The chain's channel resistance is then about 3.5 x 64 x UT / I_bias, 0.23 TOhm at tt and 27 C
for the bias of 24.8 pA that the filter bench reads there, where the same bench reads 304 GOhm. At 85 C the
junctions to the IREF well carry part of the conductance (section "Junctions on VGF at 85 C").

The element on VGF is 2/4 um and shares its drain stripe on VGF with the switch, each device taking half of the
stripe (ad 0.29 um2, pd 2.29 um). The junctions on VGF carry part of the filter's conductance at 85 C, and sharing
the stripe cuts the conductance on VGF by 2.7 times (section "Capacitance and junctions on VGF").

The replica is drawn as separate devices of the element's size, because the kit bins pfet_01v8 by width. A 16 um
wide device carried 26 times less current per micrometre than a 1 um wide one at the same gate voltage (tt), and
one device of 16 fingers of 1 um still differed from sixteen single devices by 6 % at ss and ff. A first replica
of 16 x 10/4 um gave a chain of sixteen elements 51 GOhm to 186 GOhm instead of the 1.3 TOhm that the ratio
predicts, with a spread of 3.6 times over the 15 points.

The switch across the chain is one pfet finger of 2/0.15 um in the same well, with its gate on the output of an
inverter of FAST_START on VDD. Every diffusion on VGF belongs to a pfet in the IREF well (the last filter element
and the switch), so no junction on VGF faces a rail.

Twenty cap_mim_m3_2 of 30 x 30 um lie over the block, and a cap_mim_m3_1 of 23 x 18 um over the inside of each VC
capacitor's gate. With the main devices' gates VGF carries 45.4 pF at tt and 27 C and 41.5 pF at ff and 85 C
(section "Resistance and time constant"), of which the gates give about 7.8 pF at ff and 85 C (section "Chosen
floorplan"). The sizer prints 16.1 pF of gate capacitance (the gates' own Cgg), but each source follows its gate
through the degeneration, so the gates present about half of it.


Ports
=====

==========  =========  ===================================================================================
Port        Direction  Description
==========  =========  ===================================================================================
IREF        in         1 uA reference, sourced into the pin. Inside the block this net is the reference gate
                       (REF of dac_core).
OUT         out        Sinks (code + 1) x IREF, compliant from 0.3 V to 1.5 V.
B0, B1, B2  in         Binary code, 1.8 V CMOS, B2 the most significant bit.
FAST_START  in         Closes the switch across the filter element while high. Held high from power-up until at
                       least 1 ms after both IREF carries its current and OUT is inside 0.3 V to 1.5 V, and low
                       in operation.
VDD         supply     1.8 V. It also takes the dumped current of the units that are steered away from OUT.
VSS         supply     Ground and substrate.
==========  =========  ===================================================================================


Sizes
=====

dac_core keeps the sizes that ``orgel-sizer size`` chose (main device 4 x 14/8 um, cascodes 2 x 4/1 um, 16
segments of 10 um of res_high_po_0p35), as described in "Sizing the dac_core units". The search does not size the
other parts yet. Their values sit in the sections bias_branch, filter, logic and driver of sizes.toml, which
``orgel-sizer size`` writes from one table in the tool (``block.connectivity.TRIAL_SIZES``). They were set in
trial runs of the whole block at all five corners and three temperatures. The two replicas take the main device's
finger and the core's resistor segment, and the VC diode takes the cascode's size, so they follow the search.

==================================  ===========================  ============================================
Part                                Devices                      Size
==================================  ===========================  ============================================
VC branch replicas (2)              nfet_01v8, res_high_po_0p35  2 x 14/8 um on 32 segments of 10 um each
PMOS mirror                         pfet_01v8                    10 and 9 fingers of 0.5/20 um
VC diode                            nfet_01v8                    2 x 4/1 um, as the unit cascode
Extra resistor under the VC diode   res_high_po_0p35             28 segments of 20 um
VC capacitors (2)                   nfet_01v8                    25/20 um each
Filter tap and NMOS mirror          pfet_01v8, nfet_01v8         tap 0.5/20 um, mirror 8 x 10/4 um into eight
                                                                 1/16 um in series
Filter replica (64 in parallel)     pfet_01v8                    1/4 um each, as the elements
Filter elements (4 in series)       pfet_01v8                    1/4 um, and 2/4 um for the element on VGF
FAST_START switch                   pfet_01v8                    2/0.15 um, its drain on VGF shared with the
                                                                 last element's
Filter capacitors on VGF            cap_mim_m3_2, cap_mim_m3_1   20 cap2m of 30 x 30 um, and a capm of
                                                                 23 x 18 um over each VC capacitor
Decoder gates, FAST_START inverter  nfet_01v8, pfet_01v8         nfet 0.42/0.15 um, pfet 0.84/0.15 um
Cascode-gate drivers (14)           pfet_01v8, nfet_01v8         pfet 1/0.15 um, nfet 0.42/2 um
==================================  ===========================  ============================================

The sizes reader refuses an nfet or pfet longer than 18 um below 0.5 um of width, and a pfet from 1.0 um up to
1.04 um of width longer than 5.5 um, because the ss models stop in BSIM4's parameter check there (at 0.42/20 um
for both, and in a grid of single pfets at ss from 1.0/5.6 um and up to 1.035/8 um, with a negative Pclm). The
sign-off command's ngspice starts with the model check switched off, so such a device would run there without a
word, while our own runs keep the check. A MIM capacitor is kept at most 30 um on a side, the largest that
Magic's generator draws as one device, and more capacitance is drawn as more capacitors.


Benches
=======

The four dynamic benches follow the table of benches in the plan. Every one holds OUT through VSENSE, feeds IREF
1 uA from {vdd} and, apart from powerup, keeps FAST_START low. Transient benches use method=gear.

========  ==========================================================================  ==============================
Bench     What it runs                                                                Figures
========  ==========================================================================  ==============================
noise     Code 7, OUT at 0.9 V, .noise of V(sense), where a 1 Ohm CCVS turns          in_rms_pa
          I(VSENSE) into a voltage. A decade grid of 20 points from 0.4 Hz ends at
          8.955 kHz, so a second run of two points covers the rest of the band.
settling  OUT on the virtual-ground model (10 pF, an amplifier of 80 dB with one      t_settle_us, the worst of
          pole at 100 Hz through 1 MOhm in parallel with 2 pF, 8 uA of ambient        settle_07_us to settle_43_us;
          current into the node). Steps 0 to 7 at 10 us, 7 to 0 at 110 us, 0 to 3     out_min_07_v to out_min_43_v,
          (not judged), 3 to 4 at 310 us and 4 to 3 at 410 us, 1 ns edges, tmax 20    the least OUT in each step's
          ns. The target of each step is I(VSENSE) in an operating point at the new   100 us
          code in the same deck.
tempstep  Code 7, OUT at 0.9 V. An operating point at T + 20 K and one at T - 20 K,   gain_error_pct at 60 s, the
          where each lies inside -20 to 85 C, give VGF's settled value there. A       larger of the two directions;
          switch holds VGF at that value in the transient's operating point at T and  start_error_pct and
          opens after 1 ns, and the transient runs 60 s. The bench prints nothing     vgf_step_mv of the first
          unless 10 mV on the switch moves the output, so a cell without the net VGF
          fails.
powerup   Code 7, every node from 0 V (uic). VDD and the code inputs rise in 20 us,   gain_error_pct at 1.3 ms;
          OUT is held at 0 V until 0.2 ms and brought to 0.9 V in 1 us, and           fast_start_error_pct at 1.2
          FAST_START follows VDD until 1.2 ms.                                        ms; vgf_v at 1.3 ms
filter    Code 7. VGF's shift for 1 fA injected gives the filter's resistance, its    r_filter_gohm, c_vgf_pf,
          impedance at 1 kHz its capacitance. No row reads it, so the sign-off run    tau_s, bias_pa
          leaves it out and ``signoff sim`` runs it.
========  ==========================================================================  ==============================

The measurement sections are tested on ideal stand-ins with closed-form answers (tests/test_dynamic.py). On the
block itself the settling figure is compared with a run at half the time step and a tighter truncation bound, and
the noise figure with the sum of the sources that ngspice lists (tests/test_block_benches.py).


Rows at schematic level
=======================

Until the whole block is laid out, sign-off holds every row on the schematic netlist
(build/netlist/ambient_dac.spice), here the schematic of the chosen floorplan (section "Layout study"). The
figures below are from the ``signoff run signoff/ambient_dac.toml`` that ``.ci/run`` makes, on a clean clone at
commit ff87af7 with an empty HOME (two cores, the spec step 903 s, ``SIGNOFF OPEN`` with only the rows' extracted
levels, the area row and the listed parts open), which wrote them to build/signoff/ambient_dac/spec/values.csv.
The runs under Python 3.13 and 3.11 wrote identical files. Every bench uses gmin = 1e-15 S, which the
configuration states in its [spice] options. Margins are in the row's unit, to the nearer limit.

=================  ========  ==========  =========  =======================  ======================
Row                Limit     Worst       Margin     Where                    Run
=================  ========  ==========  =========  =======================  ======================
gain_error         +/-3 %    +0.0013 %   2.9987 %   ff, 85 C                 ``.ci/run`` at ff87af7
compliance         1 %       0.734 %     0.266 %    ss, 85 C                 ``.ci/run`` at ff87af7
settling           20 us     0.026 us    19.974 us  sf, -20 C, step 0 to 7   ``.ci/run`` at ff87af7
noise              150 pA    131.35 pA   18.65 pA   ff, 85 C                 ``.ci/run`` at ff87af7
temperature_step   +/-3 %    -0.225 %    2.775 %    ss, 27 C, step from 7 C  ``.ci/run`` at ff87af7
power_up           +/-3 %    +0.0067 %   2.9933 %   ff, 85 C                 ``.ci/run`` at ff87af7
dnl                0.2 LSB   0.0086 LSB  0.191 LSB  tt, 27 C, 40 samples     ``.ci/run`` at ff87af7
inl                0.3 LSB   0.0088 LSB  0.291 LSB  tt, 27 C, 40 samples     ``.ci/run`` at ff87af7
gain_error_mc      +/-3 %    +0.784 %    2.216 %    tt, 27 C, 40 samples     ``.ci/run`` at ff87af7
noise, stretch     80 pA     missed                 every point              ``.ci/run`` at ff87af7
overhead, stretch  1.5 uA    missed                 every point              ``.ci/run`` at ff87af7
area               0.02 mm2  open                   not laid out
=================  ========  ==========  =========  =======================  ======================

Every row keeps at least 12 % of its limit as margin: the noise row keeps 12 %, and every other row at least 26 %.
The noise stretch row reads 93.9 pA at its least noisy point (ss, -20 C). The figures of every corner and
temperature are:

======  =====  ==========  ==========  ========  =====  ===============  ============
Corner  T (C)  Gain error  Compliance  Settling  Noise  Gain 60 s after  Gain at
               (%)         change (%)  (us)      (pA)   a 20 K step (%)  power-up (%)
======  =====  ==========  ==========  ========  =====  ===============  ============
tt      -20    -0.0008     0.313       0.0061    103.5  -0.067           +0.0023
tt      27     -0.0001     0.381       0.0094    107.7  -0.089           +0.0033
tt      85     +0.0003     0.523       0.0104    114.7  +0.023           +0.0044
ss      -20    -0.0009     0.411       0.0064    93.9   -0.205           +0.0015
ss      27     -0.0006     0.511       0.0090    98.4   -0.225           +0.0023
ss      85     -0.0001     0.734       0.0096    105.5  +0.037           +0.0031
ff      -20    -0.0003     0.215       0.0063    118.2  -0.015           +0.0037
ff      27     +0.0005     0.265       0.0102    122.4  -0.027           +0.0050
ff      85     +0.0013     0.362       0.0121    131.3  +0.004           +0.0067
sf      -20    -0.0005     0.311       0.0260    104.3  -0.036           +0.0005
sf      27     +0.0000     0.380       0.0107    108.6  -0.057           +0.0030
sf      85     +0.0008     0.522       0.0052    114.9  +0.020           +0.0041
fs      -20    -0.0008     0.314       0.0097    102.3  -0.122           +0.0029
fs      27     -0.0005     0.382       0.0103    107.1  -0.138           +0.0040
fs      85     +0.0000     0.524       0.0117    114.7  +0.022           +0.0052
======  =====  ==========  ==========  ========  =====  ===============  ============

The mismatch rows run in 40 samples at tt and 27 C (seeds 1 to 40), which spread from 0.0021 to 0.0086 LSB (dnl),
0.0016 to 0.0088 LSB (inl) and -0.600 % to +0.784 % (gain_error_mc, mean -0.012 %, sigma 0.262 %). That sigma is
10 % below the sizer's 0.290 % for eight units over one plain reference unit. The schematic before the layout study
gave 0.318 % with the same seeds, because the kit draws each instance's mismatch in netlist order and the changed
devices change every sample's draw. Both lie within the spread of a sigma taken from 40 samples (about +/-22 % at
two standard errors).

``make mc SAMPLES=200 SEED=101 JOBS=4`` ran the same dc bench on the schematic before the layout study in 200 samples with seeds 101
to 300 (tt_mm, 27 C, gmin 1e-15 S, 4 min 41 s on four cores). The worst DNL was 0.0093 LSB (seed 148), the
worst INL 0.0117 LSB (seed 293) and the worst gain error +0.938 % (seed 250), and no sample lay outside a row.
The gain error had a mean of +0.027 % and a sigma of 0.293 %, 1 % above the sizer's 0.290 %.

The supply-overhead stretch row is missed, as the plan expects, because the units steered away from OUT dump
their current into VDD (7 uA at code 0) and the VC branch and its mirror add about 1 uA.


Filter design
=============

Bounds
------

Two rows bound the filter's time constant tau = R C from both sides, and both want C large.

- The filter's noise reaches the output as gm^2 x 4kT / (4 pi^2 R C^2 f_low) above its corner, where gm is the
  transconductance from VGF to OUT at full scale and f_low = 0.4 Hz. gm is 27 uS to 35 uS over the 15 points (the
  tempstep bench's start error over its VGF step). For 40 pA of the 150 pA row at 31 uS and 27 C this needs
  R C^2 >= 6.3e-10 s F. On the chosen floorplan (41.4 pF to 49.9 pF at 27 C) the chain meets that at ss and fs,
  about meets it at tt and misses it at ff and sf, where the filter takes more than 40 pA of the row. The row holds
  all the same (131.35 pA at ff and 85 C, section "Rows at schematic level").
- After a 20 K step the gain starts 4.3 % to 6.6 % off (start_error_pct), because VGF lags the reference gate by
  12.7 mV to 15.1 mV. For 2.4 % (20 % margin to 3 %) at 60 s, tau must stay below about 59 s at every
  temperature.

A pseudo-resistor with a fixed gate spans about 400 times over -20 C to 85 C and cannot sit inside that window.
The channel resistance of the replica-biased chain follows UT / I_bias (section "Gate-line filter and
FAST_START"), and the bias stays within 21 pA to 31 pA over the 15 points, so the channel resistance follows UT
and the bias spread. The capacitance is the MIM capacitors and the main devices' gates (the same section), and it
is largest at ss with high passives.

Resistance and time constant
----------------------------

``orgel-sizer study --variants schematic`` runs ``signoff sim`` of the filter bench at each corner and temperature
(code 7, gmin 1e-15 S). On the schematic of the chosen floorplan (section "Layout study") it gave these figures.

======  =====  ======  ======  =======  =========
Corner  T (C)  R       C (pF)  tau (s)  Bias (pA)
               (GOhm)
======  =====  ======  ======  =======  =========
tt      -20    315     45.4    14.3     26.2
tt      27     304     45.4    13.8     24.8
tt      85     251     45.5    11.4     26.1
ss      -20    340     49.8    16.9     21.6
ss      27     365     49.9    18.2     20.9
ss      85     260     49.9    13.0     22.7
ff      -20    219     41.3    9.1      31.2
ff      27     256     41.4    10.6     29.4
ff      85     199     41.5    8.3      30.2
sf      -20    251     45.4    11.4     27.9
sf      27     250     45.4    11.4     26.5
sf      85     244     45.5    11.1     27.4
fs      -20    317     45.4    14.4     23.9
fs      27     372     45.4    16.9     23.3
fs      85     249     45.5    11.3     24.9
======  =====  ======  ======  =======  =========

The resistance lies between 199 GOhm and 372 GOhm and the time constant between 8.3 s and 18.2 s, inside the
window. At 85 C the junctions of the chain and of the shared drain on VGF to the IREF well take over part of the
conductance from the channel (section "Junctions on VGF at 85 C"). Before the layout study the two drains on VGF
held the resistance at 85 C to 96 GOhm to 98 GOhm at every corner (tau 5.7 s to 7.1 s), and 128 replicas gave a
bias of 36 pA to 56 pA. A first chain of sixteen 1/4 um elements on 64 replica devices had only 45 GOhm to
56 GOhm at 85 C, because every node between two elements adds two junctions to the IREF well.


Noise
=====

``orgel-sizer noise-budget --corner ff --temp 85`` runs the noise bench with ngspice's list of every noise
source and groups the sources by instance. At the worst point of the row, on the schematic of the chosen floorplan
(commit ff87af7), the 664 listed sources add up to the bench's 131.3 pA, with these as the largest.

=============================  ================  ======  ==============
Source                         Instances         pA rms  Share of power
=============================  ================  ======  ==============
Unit main devices              xcore.xm#         77.71   35.0 %
Unit resistors, bodies         xcore.xr#_# body  72.68   30.6 %
Junctions on VGF (added)       vgf_junctions     61.53   21.9 %
VC mirror output MPC           xmpc              23.48   3.2 %
VC mirror input MPB            xmpb              22.26   2.9 %
Unit resistors, heads          xcore.xr#_# head  19.11   2.1 %
VC diode MCV                   xmcv              14.45   1.2 %
VC replica resistor RB         xrb_# body        12.78   0.9 %
VC replica MNB                 xmnb              11.32   0.7 %
Second VC replica resistor RV  xrv_# body        8.44    0.4 %
Reference resistor             xcore.xrr_# body  5.99    0.2 %
Extra resistor RX              xrx_# body        5.39    0.2 %
Reference main device          xcore.xmr         5.32    0.2 %
Output cascodes                xcore.xco#        5.24    0.2 %
Second VC replica MNV          xmnv              4.40    0.1 %
=============================  ================  ======  ==============

The units themselves (their resistors and main devices) make 68 % of the noise power, the junctions on VGF 22 %,
the VC branch about 9 %, and the reference branch and the filter's channel together less than 1 %. The plan gave
the units 75 %. On the schematic before the layout study (59.3 pF on VGF, commit e201cfa) the same run read
127.4 pA, with 61.97 pA from the junctions and 111.4 pA without them. The smaller capacitance lets more of the VC
branch's noise through to VGF, which is why MPB, MPC and the main devices rose.

VC noise couples onto VGF through the main devices' gate-drain capacitance, because each unit's drain follows VC
through its cascode. At VC = 0.91 V (ff, 27 C) the main device's drain sat 0.15 V above its source, and ngspice
reported a gate-drain capacitance of 130 fF per main device, 6 % of its gate capacitance. With VC 65 mV higher it
was 42 fF. Raising VC costs compliance at OUT = 0.3 V, which went from 0.679 % to 0.734 % at ss and 85 C.

The first noise run of the block, with the filter of the previous part, read 404 pA at tt and 27 C, against 94 pA
with a 1 uF capacitor from VGF to VSS in place of the filter. ngspice's list put 254 pA on the mirror output MPC
and 241 pA on its input MPB, so the noise of the VC branch reached the output through VGF. Each change below was
first run on an edited copy of the netlist, and its figure is at ff and 85 C unless given. Replicas of the VC
branch on IREF, a filter replica of 64 element-sized devices and 8 MIM capacitors of 25 x 25 um gave 304 pA
(286 pA at ff, 27 C). VC raised by about 65 mV (28 instead of 20 segments under the VC diode) gave 167 pA at ff,
27 C. Twenty MIM capacitors of 30 x 30 um (the capacitance on VGF from 18 pF to 44 pF) gave 126 pA, the mirror
and tap in 0.5/20 um fingers instead of 2/4 um 117 pA, and the present filter 111 pA.


Junctions on VGF at 85 C
========================

A junction at zero bias has a conductance of Is / (n UT) and, being in equilibrium, the noise of that
conductance. The kit's pfet junction model (jsws = 8.0e-10 A/m at 30 C, xtis = 5.2, njs = 1.36) makes that
conductance grow about 240 times from 27 C to 85 C. Before the layout study the junctions of the chain and of the
two drains on VGF set the filter's resistance at 85 C (96 GOhm to 98 GOhm). ngspice's BSIM4 junction diodes carry no noise source,
so the noise bench adds it. In the same deck it measures the conductance G on VGF, as the real part of the
admittance that a probe current into VGF sees at 1 uHz, and sets a resistor of 1/G that lies across a 0 V source
in a loop of its own. A CCCS copies the resistor's noise current, 4kTG at the run's temperature, onto VGF, and no
conductance is added there. G holds the filter's channel too, whose noise ngspice already models, so the added
part is an upper bound. The bench prints the figure that the row judges (in_rms_pa), the added part
(in_added_pa) and G (g_vgf_ps), and a G that is not a positive number ends the run with an error.

On the schematic before the layout study (commit e201cfa), G at ff and 85 C was 10.39 pS (of which the drains of
the last element and the switch gave 10.19 pS) and the added part 61.97 pA, so the row read 127.45 pA against
111.37 pA without it. With the shared drain of the chosen floorplan G is 5.01 pS and the added part 61.53 pA at
41.5 pF, and the row reads 131.35 pA (section "Layout study"). A closed form holds the added part:
4kT/R |gm R / (1 + j 2 pi f R C)|^2 over the band, with R, C and gm measured in the same deck (96.28 GOhm,
59.30 pF, 32.25 uS), gives 61.974 pA, as the bench does (tests/test_block_benches.py). An earlier copy of the
bench with a fixed 4kT / 96.2 GOhm read 127.5 pA, and the design of the filter took that figure from 203 pA
(sixteen elements, a one-finger switch, 20 MIM capacitors) to 127.5 pA.


Limits for the layout
=====================

The noise row, with the junctions' noise in, bounds the capacitance on VGF and the conductance on VGF that the
layout may give. The limits below were taken on the schematic before the layout study, and each holds with the
other quantity at that schematic's value (59.3 pF and 10.39 pS at ff and 85 C). The layout study then chose a
floorplan of 41.5 pF and 5.01 pS, which reads 131.35 pA, and its limits for the drawn block are not bracketed yet. Both come from the noise and filter benches run with ``signoff sim ... --corner ff --schematic
--samples 0 --at temp=85`` on edited copies of the schematic netlist, the configuration changed only in the
netlist it names.

============================  ================================  ==================================================
Quantity on VGF               Noise row reached (150 pA) at     Bracketing runs
============================  ================================  ==================================================
Capacitance (filter bench)    about 39.2 pF, at least           sides of the 32 MIM capacitors cut from 30 um to
                                                                23 um (38.13 pF, 151.95 pA) and 23.4 um (39.19 pF,
                                                                149.92 pA); 19 and 20 of the 32 kept (38.40 pF,
                                                                151.41 pA and 40.01 pF, 148.44 pA)
Conductance (noise bench)     about 27.4 pS, at most, or 2.68   a noiseless resistor from VGF to IREF adding 1.65
                              times the 10.19 pS of the two     and 1.7 times 10.19 pS (27.20 pS, 149.59 pA and
                              drain junctions on VGF            27.71 pS, 150.20 pA)
============================  ================================  ==================================================

With no MIM at all the filter bench reads 7.85 pF on VGF, so the limit asks for about 31.3 pF of MIM. The design
review's 36 pF falls short of it (35.6 pF read 157.5 pA). The junctions' conductance does not follow the drawn
drain area: twice the area and perimeter of both drains gave 3.52 times the conductance, and half the area put
the switch's drain at gmin. The layout's limit is therefore stated in pS, which the noise bench prints on the
extracted block as g_vgf_ps.


Layout study
============

The whole block must fit the area row (20,000 um2, guard ring included) while VGF keeps enough capacitance for the
noise row with the junctions' noise in. This section decides the floorplan before the block is drawn. Its figures
come from four commands of the tool: ``make study`` (``orgel-sizer study``, the noise and filter benches, and the
other rows where asked, on edited copies of the schematic netlist through ``signoff sim``), ``orgel-sizer area
--block`` (the whole block from modelled cells through the floorplan code that will place the real ones),
``orgel-sizer gate-leak`` (the dc bench with a gate current drawn out of VGF) and ``orgel-sizer mim-field`` (the
trial field of stacked capacitors, judged by ``signoff run``). The commit of every run is given beside its table.
The sections "gmin and the gate line" and "Code steps and the VC branch", and the run with FAST_START tied low in
section "Power-up", give runs of the schematic before this study, and only their rows (section "Rows at schematic
level") were run again on the chosen floorplan.

Where the capacitance on VGF can go
-----------------------------------

- capm (cap_mim_m3_1) must not straddle nwell, diff, tap, poly, li1 or met1 (capm.10). Neither sign-off deck checks
  the rule, so ``orgel-sizer capm-check`` checks every GDS that ``make test`` builds. dac_core has li1 and met1
  edges and 30 vertical met3 lines over its whole area, so no capm is placed over it, and its track plan stays as
  built (finding 29).
- cap2m (cap_mim_m3_2, met4 to met5) has no such rule and is placed over the devices and the wiring. The
  schematic gives it VSS on its top plate and VGF on its bottom plate, so that a capm below shares the met4 plate
  (finding 31).
- A stacked position (capm under cap2m on one met4 plate) is our own cell, because the kit's generator extends
  each bottom plate to an end contact. It is placed only where nothing lies beneath a capm, which in this block is
  the inside of the two 25/20 um VC capacitors' gates (capm of 23 x 18 um, 1 um inside the gate's edges).
- MOS capacitance on VGF is not used (section "Gate current on VGF").

Capacitance and junctions on VGF
--------------------------------

The noise row at ff and 85 C, with the junctions' noise, for each capacitance a floorplan can give, with the two
drains on VGF as drawn (10.39 pS) and with the drain of the last filter element shared with one finger of the
FAST_START switch (3.89 pS). ``make study`` at commit 237e482, on the filter bias of that commit (the bias change
below moves every figure by at most 0.13 pA).

=====================================================  ========  ===============  ==========
Capacitance on VGF                                     C (pF)    Drains as        Shared
                                                       ff, 85 C  drawn (pA)       drain (pA)
=====================================================  ========  ===============  ==========
Schematic before this study (16 capm and 16 cap2m)     59.30     127.45           117.65
20 cap2m of 30 x 30 um                                 40.01     148.44           129.52
20 cap2m, capm of 23 x 18 um over each VC capacitor    41.49     145.95           128.10
16 cap2m (a square outline)                            33.58     162.41 (missed)  137.58
20 cap2m and 5 cap2m of 30 x 12 um in leftover strips  43.23     143.28           126.58
The same and capm over each VC capacitor               44.72     141.22           125.41
=====================================================  ========  ===============  ==========

With the drains as drawn every floorplan that the area row allows sits within 1 % to 6 % of the row, and 16
positions miss it. Sharing the drain cuts the conductance on VGF by 2.7 times and takes about 19 pA off. The last
element is therefore drawn at 2/4 um and shares one drain stripe on VGF with a single 2/0.15 um finger of the
switch (finding 35). Each device takes half of the stripe (ad = 0.29 um2) and a pd that includes its own 2 um gate
edge, because the kit's pfet_01v8 (permod = 1) subtracts the gate edge from pd. Without it the sidewall junction
drops out of the simulation (0.078 pS and a 410 s filter in a trial run). Two pfets drawn in Magic with one shared
stripe extracted with exactly this split. The shared drain triples the filter's resistance at 85 C (96 GOhm to
256 GOhm at ff) and leaves it unchanged at -20 C and 27 C, where the channel sets it.

Gate current on VGF
-------------------

The kit's nfet_01v8 and pfet_01v8 cards set igcmod = igbmod = 0, so no run carries gate tunnelling. VGF holds the
gates of the eight main devices, 3,584 um2 of 4.148 nm oxide at a Vgs of 0.48 V to 0.58 V, about at threshold. No
public source in reach gives a measured density for this oxide, so ``orgel-sizer gate-leak`` evaluates BSIM4's
gate-to-channel and gate-to-body tunnelling model, after "Modeling CMOS tunneling currents through ultrathin gate
oxide due to conduction- and valence-band electron and hole tunneling" (fitted from 1 nm to 3.6 nm), with BSIM4's
default coefficients at the kit's oxide and the devices' bias. It gives at most 2.2e-11 A/cm2 at 27 C and
3.7e-11 A/cm2 at 85 C. We take ten times that as the bound, because the coefficients were never fitted to this
oxide and 4.15 nm lies outside their range, and no source in reach gives the temperature dependence of direct
tunnelling at this bias. The bound is 7.9 fA at 27 C and 13.2 fA at 85 C (fs).

=======================================  ==================  ==================  ================
Netlist, gate current out of VGF         Worst change, 27 C  Worst change, 85 C  VGF moves by
=======================================  ==================  ==================  ================
Schematic before this study, 14 fA       -1.56 % (ss)        -0.55 % (ff)        1.3 mV to 4.4 mV
Chosen floorplan, 14 fA                  -2.02 % (ss)        -1.35 % (tt)        2.9 mV to 5.7 mV
Chosen floorplan, 8 fA (the 27 C bound)  -1.13 % (fs)        not run             2.1 mV to 3.1 mV
=======================================  ==================  ==================  ================

Each run is ``orgel-sizer gate-leak`` at the five corners, the first at commit 3e11376 on the schematic netlist
and the others on the chosen floorplan's netlist (the study's variant with the eight-finger bias; a dc run does
not see the capacitance). On the schematic before this study the gain moved by 1 % at 9 fA and by 3 % at 25 fA
(ss, 27 C). The halved filter bias of the chosen floorplan doubles the filter's resistance at 27 C, so the same
current moves VGF further there, and every point still holds the gain_error row.

A MOS capacitor on VGF would be strongly inverted and leak about 25 times more per area than the main devices.
At ss and 27 C only about 21 um2 (0.17 pF) of it would keep the bounded current below the 1 % point, so no
thin-oxide capacitance is placed on VGF (finding 34).

Filter bias in less area
------------------------

The filter's bias took the largest share of the parts outside dac_core. The NMOS mirror that divides the tap
current (32 fingers of 10/4 um into one 1/16 um sink) now runs eight fingers of 10/4 um into eight 1/16 um
sink devices in series, and the replica has 64 devices instead of 128, so the bias current halves with the
replica count. Together this takes 1,104 um2 of gate area out. A shorter mirror length was rejected,
because 10/4 um against 5/2 um or 2.5/1 um fingers moved the bias by 1.3 to 2.9 times over the corners. The VC
branch's resistors (RB, RV and RX, 420 um2 of body together) and the two VC capacitors stay, because a smaller VC
capacitor deepens the dip of VC on a full-scale step and a shorter replica resistor moves VC.

Area of the whole block
-----------------------

``orgel-sizer area --block`` places modelled cells of every device outside dac_core in rows beside and below it,
with the n-wells of VC, VDD and IREF 1.27 um apart (nwell.2a), each with its n-tap, p-taps so that every
n-diffusion lies within 15 um of one (LU.2, as the kit's Magic rules grow it), one p+ guard ring at VSS, and the
field's edges. It tries both orientations of dac_core and every width of the column beside it, and keeps the
outline with the most 30 x 30 um cap2m positions (30.84 um pitch) within the row. Its modelled cells agree with
the cells that Magic draws to the nanometre (``orgel-sizer area-cells``, 192 comparisons of 39 cells, and the
area sweep of dac_core, 92 builds), so the estimate holds finding 33's 1 % bar for every cell built so far. The
wiring of the block is not modelled beyond the 1.2 um gap between cells, which is dac_core's choice, not a kit
rule. The last filter element and the switch are modelled as two cells, not as one with a shared drain
stripe, which overstates their area slightly.

==========================================  ===========  ===============  =========  =================
Sizes                                       Total (um2)  Outline (um)     cap2m      Sizes of commit
                                                                          positions
==========================================  ===========  ===============  =========  =================
Before this study                           22,218.8     183.49 x 121.09  15         e201cfa
Bias of ten mirror fingers and 64 replicas  20,079.3     88.35 x 227.27   14         703eaaf
Chosen: eight fingers and the shared drain  19,762.5     158.99 x 124.30  20         ff87af7
==========================================  ===========  ===============  =========  =================

Each line is ``orgel-sizer area --block`` on the sizes of its commit. With ten fingers no outline within the
row exists, and the least area (20,079.3 um2) holds only 14 positions. The chosen outline adds up as follows.

=======================================  ===========
Line                                     Area (um2)
=======================================  ===========
dac_core, turned by 90 degrees           10,363.7
Devices outside dac_core                 5,156.9
Wells and the gaps between them          1,405.4
Well taps                                348.5
Latch-up taps                            329.8
Guard ring                               375.7
Edges                                    70.8
Whitespace                               1,711.5
Total                                    19,762.5
=======================================  ===========

The outline keeps 237.5 um2 (1.2 %) of the row. The strips left beside the 5 x 4 positions are 4.5 um and 0.7 um
wide, too narrow for a useful capacitor, so the floorplan has no strip capacitors.

Chosen floorplan
----------------

We draw the block in the outline of 158.99 x 124.30 um that ``orgel-sizer area --block`` chose: dac_core turned by
90 degrees at one corner, the other parts in rows beside and below it in the wells of VC, VDD and IREF, and one p+
guard ring at VSS around all of it. Over the whole outline lies a field of 5 x 4 cap2m of 30 x 30 um (32.2 pF at
ff) on one met4 plate at VGF under a met5 plate at VSS. Under two of its positions a capm of 23 x 18 um lies over
the inside of each VC capacitor's gate on a met3 plate at VSS, so these two are stacked positions of our own
cell. The last filter element and one switch finger share their drain on VGF, and the filter's bias has eight
mirror fingers and 64 replicas. The schematic now holds exactly these sizes (sizes.toml, section filter).

==================================  ================================  ==============================
Figure                              Chosen floorplan                  Run at commit ff87af7
==================================  ================================  ==============================
Area                                19,762.5 um2 of 20,000 um2        ``orgel-sizer area --block``
Capacitance on VGF, ff, 85 C        41.49 pF (32.2 pF of cap2m,       ``orgel-sizer study --variants
                                    1.5 pF of capm, 7.8 pF of gates)  schematic``, filter bench
Conductance on VGF, ff, 85 C        5.01 pS                           the same, noise bench
Noise row, worst (ff, 85 C)         131.35 pA of 150 pA               the same
Gain error, worst (ff, 85 C)        +0.0013 % of +/-3 %               the same, dc bench
Temperature step, worst (ss, 27 C)  -0.225 % of +/-3 %                the same, tempstep bench
Power-up, worst (ff, 85 C)          +0.0067 % of +/-3 %               the same, powerup bench
==================================  ================================  ==============================

The study's runs cover the gain, noise, temperature-step and power-up rows at the 15 points; every row, with
compliance, settling and the 40 samples, is in section "Rows at schematic level". Two risks stay for the layout. The outline keeps only 1.2 % of the area row, and the
block's wiring beyond the cell gaps is not modelled. The met4 plate at VGF lies over dac_core's met3 lines, which
couples VGF to OUT, VC and the cascode gates, and the code-step run must be repeated on the extracted block
against the 1 mV of finding 1.


Power-up
========

FAST_START closes the switch across the chain, so VGF charges from the reference gate through the switch and not
through the filter. The switch's pfet has only V(IREF) as its source-gate voltage (0.73 V at sf and -20 C), so it
charges VGF only once IREF carries its current, and at sf and -20 C it takes most of a millisecond. A copy of the
power-up bench that prints V(VGF) - V(IREF), run by ``signoff sim`` on the schematic of commit c00ded3 at sf and
-20 C with IREF from t = 0, found VGF 188 mV below the reference gate at 0.3 ms, 2.2 mV below at 0.8 ms and
0.09 mV below at 1 ms.

The power-up bench starts every node at 0 V, feeds IREF its 1 uA from t = 0, holds OUT at 0 V until 0.2 ms (so
the main devices lose their drain voltage, as case 3 of the second review describes) and keeps FAST_START high
until 1.2 ms. Its gain error at 1.3 ms at the 15 points is in section "Rows at schematic level". It does not run
a reference that arrives after the supply.

On the schematic before the layout study, a copy of the bench with FAST_START tied low showed what the switch
saves. At 1.3 ms VGF had reached only 0.15 V to 0.16 V and the output read -99.99 % (tt and ss, 27 C and -20 C).
Run on for 600 s at tt, ss and ff and each temperature, the gain came within 3 % after 82 s to 116 s at 85 C,
where the junctions on VGF make the filter fast, and after 248 s to 513 s at 27 C and -20 C. Without FAST_START
the block therefore needs up to about 9 minutes after power-up.

The order at power-up is therefore to raise FAST_START with VDD, bring IREF to its current and OUT into 0.3 V to
1.5 V, and release FAST_START no earlier than 1 ms after the later of the two. A reference that arrives later
leaves VGF short of the reference gate when FAST_START falls, and the gain then recovers only with the filter's
time constant (11.4 s at sf and -20 C, section "Resistance and time constant"). In the same copy of the bench
with IREF starting 0.4 ms after VDD, so that FAST_START fell 0.8 ms after it, the gain at 1.3 ms read -15.0 % at
sf and -20 C (VGF 37 mV below the reference gate at 1.19 ms) and at most +0.004 % at the other four corners at
-20 C. With IREF 0.2 ms late, so that FAST_START fell 1.0 ms after it, the gain read -1.01 % at sf and -20 C.


gmin and the gate line
======================

ngspice places gmin across every junction. A diffusion on VGF that faced a rail would leak through it into the
filter's resistance, so every bench states its gmin (1e-15 S, in the [spice] options of the sign-off
configuration). With every diffusion on VGF inside the IREF well, the junctions on VGF have almost no voltage
across them and gmin hardly matters. We ran the dc bench at 85 C with
``signoff sim CONFIG dc --corner C --schematic --samples 0 --at temp=85`` at each corner, once with the committed
configuration and once with a copy at ngspice's default gmin (build/gmin/ambient_dac.toml, the committed one with
its [spice] options at gmin=1e-12).

==============  ==================================  ==================================
Corner, 85 C    Gain error at gmin 1e-15 S          Gain error at gmin 1e-12 S
==============  ==================================  ==================================
tt              -0.00126 %                          -0.00130 %
ss              -0.00149 %                          -0.00152 %
ff              -0.00047 %                          -0.00066 %
sf              -0.00098 %                          -0.00104 %
fs              -0.00147 %                          -0.00154 %
==============  ==================================  ==================================

The largest difference is 0.0002 % (ff), so the gate line's leakage at the default gmin is negligible. In the
previous part a copy of the netlist whose FAST_START switch was an nfet with its drain on VGF and its body on VSS
read -14.1 % at 1e-15 S and -45.5 % at 1e-12 S (tt, 85 C), which shows what the IREF well saves.


Code steps and the VC branch
============================

A code-step run (tests/cases/codestep.sp, code 0 to 7 at 10 us and back at 60 us, OUT held at 0.9 V, 110 us)
moved VGF by at most 0.35 mV over the five corners at -20 C and 85 C (sf, -20 C, on the step back to 0), under the
1 mV of finding 1. pytest runs it at tt, 27 C and ff, -20 C and fails above 1 mV.

The seven output cascode gates that turn on at a full-scale step take about 0.5 pC from VC. In a first transient
of the previous part (code 0 to 7, ss, -20 C) VC fell from 1.05 V to 0.71 V without the VC capacitors, the main
devices left saturation and VGF dipped by 114 mV for about a microsecond. With the two nfet capacitors VC fell by
24 mV. The same step with the drivers' PMOS wells on VDD instead of VC (finding 4) and no VC capacitors needed
2.3 us against 0.58 us.

In the previous part the extra resistor under the VC diode was set in trial runs at all 15 points. With 16, 20 and
24 segments the worst compliance change was 0.696 %, 0.675 % and 0.698 %, each at ss and 85 C. The 28 segments that
the noise row asked for (section "Noise") cost 0.055 % of compliance there.


Open items
==========

- The layout of the whole block. Until it exists every row above is judged on the schematic netlist only, and
  each row's extracted level stays in signoff/pending, with the area row.
- The sizer does not size the parts outside dac_core. Their sizes come from the trial runs above and the layout
  study.
- The noise of the junctions on VGF lies outside ngspice's model, and the noise bench adds it from the
  conductance it measures. The chosen floorplan's limits on capacitance and conductance are not bracketed yet.
- The area row rests on an estimate with 237.5 um2 to spare and no model of the block's wiring.
- The gate current on VGF rests on BSIM4's tunnelling model with default coefficients, not on a measured density.
- The coupling of the met4 plate at VGF to dac_core's met3 lines is unknown until extraction.
- The power-up bench feeds IREF from t = 0, so no row runs a reference that arrives after the supply. The port
  table counts FAST_START's hold from the later of IREF and OUT (section "Power-up").
