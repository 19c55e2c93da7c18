==========================
ambient_dac, the whole DAC
==========================

ambient_dac places dac_core among the circuits that drive it. A static CMOS decoder turns the 3-bit code into
the thermometer signals T1 to T7, and fourteen inverters supplied from VC drive the cascode gates ON1 to ON7 and
OFF1 to OFF7 between VSS and VC. A replica of a unit on VGF sinks the input of a PMOS mirror, whose output feeds
the VC branch (a cascode diode, an extra res_high_po and a second replica), so VC follows the reference current.
REF of dac_core is the block's IREF, which reaches VGF through a pseudo-resistor of series pfets, with a MIM
capacitor from VGF to VSS. A pfet switch, driven by an inverter on FAST_START, shorts the pseudo-resistor while
FAST_START is high. DUMP of dac_core is tied to VDD, so the current steered away from OUT is drawn from the
supply.

``orgel-sizer schematic`` writes design/ambient_dac/ambient_dac.sch and the symbols ambient_dac.sym and
dac_core.sym beside dac_core.sch, and netlists the block with xschem into build/netlist/ambient_dac.spice. The
connectivity comes from ``orgel_sizer.block`` and is the one of the trial netlist, with the names in capitals.
The schematic shows the decoder, the drivers, the VC branch, the filter with its switch and the core as groups
side by side, each under its title.

Ports
=====

============  =========  ==============================================================
Port          Direction  Use
============  =========  ==============================================================
IREF          inout      reference current into the block, REF of dac_core
OUT           inout      output, sinks (code + 1) x 1 uA
B0, B1, B2    in         code, B0 the least significant bit
FAST_START    in         shorts the pseudo-resistor of the VGF filter while high
VDD           inout      1.8 V, also takes the dump current of dac_core
VSS           inout      ground
============  =========  ==============================================================

The decoder
===========

Gate k drives NTk low when the code is k or more, and an inverter gives Tk from it. ONk is then Tk and OFFk is
its complement, both on the VC rail. Gates 1 and 2 are NORs, gates 6 and 7 NANDs, gate 4 an inverter on B2, and
gates 3 and 5 complex gates (NT3 = not (B2 + B1 B0), NT5 = not (B2 (B1 + B0))). The tests evaluate the gates at
switch level from the device list for all eight codes, and a device list with one gate input swapped must fail
that evaluation.

Sizes
=====

The search sizes dac_core only. The other parts take their sizes from the sections bias_branch, filter, logic
and driver of sizes.toml, which carry the values of the trial runs of the block (``block.HAND_SIZES``). The two
replicas use the width and length of the main device and the core's resistor segment, and the cascode diode
uses the cascode's size, so they follow the search.

One value differs from the trial. The filter sink was 0.42 um / 20 um there, and it is 0.42 um / 18 um here,
because the ss models of both nfet_01v8 and pfet_01v8 stop in BSIM4's parameter check at W = 0.42 um, L = 20 um
(the nfet already at L = 19 um). The sizes reader refuses any nfet or pfet longer than 18 um below 0.5 um width.

Note that the capacitor of the trial (50 um x 50 um) is wider than the 30 um that the kit's Magic generator draws
as one device. The layout will need it split into several capacitors, which the field capacitors provides for.

First operating point
=====================

One ngspice operating point of the netlist at tt, 27 C, with 1 uA into IREF, OUT at 0.9 V and code 3 gave
4.00 uA into OUT, VGF = 0.728 V (the sizer predicts 0.727 V) and VC = 0.973 V. That VC lies below the window of
1.06 V to 1.15 V in which the sizer found every corner to meet the compliance target, so the VC branch must be
resized before the block's benches can pass. This was one run and is no bench.
