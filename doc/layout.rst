Layout of lna_core
==================

lna_core is drawn by one Magic script, layout/lna_core.tcl, from the kit's device
generators. The npn13G2 cells and the bent R_B unit come from the kit's KLayout PCells
(layout/pcells.py) and are read into Magic with ``gds readonly true``. Every device
size comes from the schematic in circuits/: layout/sizes.py reads lna_core.sp,
lna_stage.sp, replica.sp and mirror.sp and writes the sizes as Tcl for the script and
for pcells.py, and it stops the build when devices that the layout draws from one cell
(the two Cdb of a stage, the R_B units, the R_C, R_REF and sense units) differ in the
schematic.

=========================  ===============================================================
Command                    Result
=========================  ===============================================================
``make gds``               build/layout/lna_core.gds
``make layout``            ``make gds``, then DRC and LVS (``signoff run signoff/core.toml --only drc,lvs``)
``make extract``           build/extracted/lna_core.spice, capacitance only
``make doc/lna_core.png``  the picture below, from the built GDS
=========================  ===============================================================

.. image:: lna_core.png

Floorplan
---------

The HBTs sit in one row along the bottom, all in the same orientation, in the order
Q1a, Q1b, Q2a, Q2b, Qrep, Qref, Q3a, Q3b, Q4a, Q4b, so the replica and Qref are among
the middle stages. Each stage is two separately drawn Nx = 5 devices. Collectors leave
on Metal1 upwards to the c1 to c4 pads and bases downwards to b1 to b4, both on Metal2.
The leads are narrower than the emitter (4 um for a collector, 2 um for a base, and
the emitter's own 1.85 um on the replica and Qref), and each collector pad sits 3.8 um
above its device, because the capacitance of these ports costs gain that the matching
networks can only partly take back. A collector lead carries 2.5 mA, so it has three
rows of Via1 (27 cuts at 0.4 mA) and 0.63 mA/um of Metal1, against the 1 mA/um of the
kit's technology LEF. The collector pads are 1.6 um and the base pads 1 um of Metal2,
each a bar that joins the two halves of a stage. The base pads stay below the ground bus, so that the base leads
cross the emitter straps and the bus only with their own width.

Above the HBT row each stage's bias lines take one row, stage 1 lowest. The rows sit
on a pitch of the tallest MIM cell plus 6.5 um (76 um now). R_B, the damping rppd of
the base line, R_C/10 and the damping rppd of the collector line are on the left, then
the short and damping caps (Csb, Cdb1, Cdb2, Csc, Cdc). The resistor ends rise to
TopMetal1 and the cap plates are reached on TopMetal2. To the right of the rows the
four XCx plates of the mirror stand in a column, one a row, with their top plates
joined on TopMetal2. The DC blocks and the two pad shunts form a last column on the
far right.

Under the HBT row are the replica's and the mirror's R_B chains, then the R_C, R_REF
and sense array, the two trims, the sense caps and the three hv NMOS of the mirror.

Each emitter has its own Metal3 strap, as wide as the emitter, down to a 3 um Metal3
ground bus 7.5 um below the row. The bus carries the substrate tie, the guard rings of
the hv NMOS and the Metal5 trunks that join the cap bottom plates, and a second
Metal3 rail at y = -46 um closes it at both ends. VB and VCC come down the left edge on
TopMetal1 trunks, reach each stage row on its own TopMetal2 track, and run along the
bottom on TopMetal2 buses to the bias parts.

The hv NMOS are Magic's sg13_hv_nmos with a guard ring and their gates joined by a
contacted bar at each end. Their source and drain strips are drawn bare and strapped
here on Metal2, drains 1 um above the middle of the strips and sources 1 um below.
The helper sits in an isolated p-well, so that its body can follow its source on VB:
nBuLay (Magic's dnwell) under the device and an n-well ring 2.2 um wide, 2.4 um clear
of the guard ring, with an n tap along its middle on VDD33 through the drain strap.
Its guard ring taps the isolated well and is led on Metal3 to the source's drop to VB.
Magic extracts the isolated well as a net of its own, so LVS sees the helper's body on
VB; without the nBuLay the same guard ring joins the substrate.

Matching
--------

R_C, R_REF and the sense resistor share one 2.5 kohm unit (w 1 um, l 9.45 um) in a
row of 17, interdigitated as D C S R C S R C S R C S R C S R D, where D is a shorted
dummy. The replica's and the mirror's ten R_B each and the cascode bias resistor are
the stages' R_B unit, in one row with a shorted dummy at each end. The replica and Qref
are the same Nx = 1 cell, side by side in the HBT row.

Ports
-----

Every port is labelled on metal in the top cell.

===========================================  ==========
Ports                                        Layer
===========================================  ==========
b1 to b4, c1 to c4, vbs, isrc, vdd33         Metal2
gnd                                          Metal3
q0 to q3, rfout (DC block bottom plates)     Metal5
rfin, p1 to p4 (DC block top plates)         TopMetal2
bs1 to bs4, cs1 to cs4, vb, vcc, x           TopMetal2
vrep, vref                                   TopMetal2
===========================================  ==========

Area
----

The bounding box is 504.1 um by 391.5 um, 197,351 um2 (signoff figure
lna_core.area_um2 of the full sign-off run), against 279,950 um2 for the first floorplan, where the XCx plates
and the DC blocks sat in the bottom row. The MIM cells alone take about 79,000 um2,
of which 75,600 um2 is plate.

Results
-------

From the full sign-off run ``signoff run signoff/core.toml`` on this layout, whose table
is build/signoff/core/spec/table.md. core_s21 is simulated on the extracted core
(capacitance only, 1,399 fF of wiring capacitance in all then and 1,369 fF at commit
95f1457, signoff figure
lna_core.wiring_fF) with the networks fitted on that extraction. The schematic row
comes from ``signoff sim signoff/core.toml core --schematic`` at each corner with the
same networks, which now expect the layout's port capacitance and so read low on the
schematic.

===================  ===============  ==========  ==========  ==========  ======
Check                Limit            tt          slow_cold   fast_hot    Status
===================  ===============  ==========  ==========  ==========  ======
DRC                  0 errors         0                                   pass
LVS                  match            match                               pass
core_s21, extracted  at least 16 dB   18.22 dB    13.94 dB    22.47 dB    fail
core_s21, schematic                   17.75 dB    13.83 dB    18.54 dB
Planted fault        caught           by LVS                              pass
===================  ===============  ==========  ==========  ==========  ======

core_s21 misses at slow_cold, for the same cause as row s21 of the whole circuit, and
stands in signoff/pending, so the sign-off run of signoff/core.toml ends in OPEN. These
figures are from the networks before the refit for the crossed corners, which moved the
whole circuit's least S21 by at most 0.16 dB (``doc/rf_chain.rst``). With the networks
fitted on the schematic, the first layout's extracted core gave 16.51, 12.27 and
20.42 dB against 19.09, 14.64 and 23.11 dB on the schematic, all of it wiring
capacitance on the ports where the networks land. Narrowing the leads took each
collector from 10.5 to 6.3 fF and each base from 17.4 to 9.1 fF, and the networks
refitted on the extraction won back 1.7 dB at tt and slow_cold and 2.0 dB at
fast_hot. The port capacitance is listed in "RF chain".

The planted fault (tests/faults/cref_on_metal4.patch) runs Qref's collector up on
Metal4, across the replica's collector route, and LVS reports xrep/crep and
xmir/cref as one net.

Changing sizes
--------------

A size changed in circuits/ reaches the layout with the next ``make gds``. In a scratch
copy, R_B at l = 12 um, XC1 at 32 um, stage 2's Csb at 40 um, both Cdb at 74 um and
a helper of six fingers all passed DRC and LVS with no change to the script. The
script assumes square MIMs, at most 75 um a side (MIM.g), and sense caps of up to
about 30 um a side. The helper is twelve fingers of 10 um, and with its isolated well
a helper of fourteen and of sixteen fingers passed DRC and LVS in a scratch copy.

Layout of bias_path
===================

bias_path (bias_dac, the comparator and the six level shifters) is drawn by a second
Magic script, layout/bias_path.tcl, from the same device generators. layout/sizes.py
reads bias_path.sp, bias_dac.sp, comparator.sp and level_shifter.sp when it is given
the cell name (``python3 layout/sizes.py circuits OUT bias_path``), and it stops the
build when XMN1 to XMN4 differ, when a bit of the DAC is not 2^k units of XMPB0 and
XMPCB0, or when XM1 and XM2 differ. The four bent rppd (XRN, XRP, XRH and XRD) come
from the kit's PCell through layout/pcells.py (``-rd cell=bias_path``), and XRzero
from Magic's generator. The same make targets build and check both cells.

============================  ============================================================
Command                       Result
============================  ============================================================
``make gds``                  build/layout/bias_path.gds beside lna_core's, and the
                              merged netlist build/extracted/bias_path.merged.spice
``make layout``               DRC and LVS of both cells
``make doc/bias_path.png``    the picture below, from the built GDS
============================  ============================================================

.. image:: bias_path.png

Floorplan
---------

The devices stand in six rows, each over a 1 um Metal1 rail of its body net that the
guard rings touch. From the bottom they are a vcc row (the five resistors, the hv
pull-ups of the BIAS_OK logic, the comparator's PMOS, the shifters' input PMOS, and
last the pull-ups of the DAC-live and VCC detectors' logic), a gnd row (the
comparator's pair and NMOS, the shifters' input NMOS, then the hv BIAS_OK logic and the
pull-downs), a gnd row with the copy group, its cascodes and the BIAS_OK detectors'
sinks, and three vdd33 rows: the bit array with the bit cascodes and the references,
the fixed part as four devices of 42 fingers, and the fixed part's cascodes with the
switches, the dumps, the sense loads and the DAC-live and VCC detectors' sources. The
level shifter latches are shared among the three vdd33 rows. The detectors' devices
stand where they move none of the comparator's, their nets take their trunks after
all others, and the VCC detector's sink, whose gate is on VCC, stands in the copy
group's row, so that no VCC track crosses the comparator (design notes, "Comparator
trip moved when the detectors were drawn").

Every device has its own guard ring, and a PMOS its own NWell. As in lna_core the
source and drain strips are drawn bare and strapped on Metal2, drains to a column left
of the device and sources to one right of it. A terminal on the row's rail drops to
the rail on Metal2. Every other terminal rises on Metal3 to its net's Metal4 track in
the channel above the row, where tracks are 1.1 um apart and nets whose spans do not
overlap share a track. A net in more than one row, and every port, has a 0.4 um Metal5
trunk at the free 1.2 um slot nearest the middle of its taps. The DAC's output x
carries up to 0.58 mA, so it takes two tracks' room for a 1.2 um track, a 1.2 um
trunk and four cuts a level where they join, as do the rails at their supply trunks,
which keeps every wire under 1 mA/um and every cut under 0.4 mA. The supplies have 2 um
Metal5 trunks at the left edge (gnd, vdd33 and vcc from the left). The two zero caps
stand left of them, with their bottom plates joined to the gnd trunk on Metal5 and
their top plates to XRzero on TopMetal1.

Matching
--------

XMN1 to XMN4 (A to D) are each drawn as four fingers of 5 um by 5 um, two drain pairs
on shared gnd source strips, in the order A B C D D C B A. All four share one
centroid, and XMN1 stands beside XMN2 in both halves. A dummy finger closes each end,
its gate dropped on Metal2 to the gnd strap. The schematic's two fingers of 10 um
become four of 5 um, and LVS compares the total width. The cascodes XMNC1 to XMNC4
stand beside the group.

The bit units of the DAC (20 um by 1 um) are one row of fingers in two devices. Units
of a bit come in drain pairs on vdd33 source strips. From the outer end inwards the
left half holds the bits 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 and then bit 0, whose drain is
the last strip, and the right half holds bit 1 and then the same sequence outwards.
Counted from the strips, bits 2 to 5 have their centroids at the middle of the
array, and bit 0 sits 3.9 um left of it and bit 1 3.2 um right of it.
Dummy fingers with their gates on vdd33 close the outer ends and the right half's
inner end. Each bit's cascode is one device beside the array, because the cascode's
mismatch reaches the bit current only through the main device's output conductance.

XM1 (A) and XM2 (B) are 16 drain pairs of 5 um by 0.5 um fingers on common tail
strips, in the order A B B A repeated, so their centroids coincide. A's gates are
joined on a Metal3 bar over the top gate pads and B's on one over the bottom pads. A
dummy finger in the pair's diffusion would keep a terminal on the tail, so the
dummies are two-finger devices of their own at both ends, shorted to gnd.

Ports
-----

Every port is labelled on Metal5 in the top cell.

============================================================  ===============================
Ports                                                         Where
============================================================  ===============================
iref, x, vref, isrc, vb, vrep, bias_ok, cmp, cmp_clk,         top end of the net's trunk
code0 to code5
gnd, vdd33, vcc                                               2 um trunks at the left edge
============================================================  ===============================

Area and results
----------------

The bounding box is 373.4 um by 322.6 um, 120,459 um2 (signoff figure
bias_path.area_um2), of which the two zero caps take 11,000 um2. The DAC's units are
20 um by 1 um and their cascodes 60 um by 0.5 um, four times the first cut's widths,
which leaves the DAC room at 3.0 V (design notes, "Headroom at 3.0 V"). From
``signoff run signoff/bias_path.toml`` in ``.ci/run`` on a clean clone at commit a89378c:

=================================  ===========================  ======
Check                              Result                       Status
=================================  ===========================  ======
DRC                                0 errors                     pass
LVS                                match                        pass
pex (bias_path.wiring_fF)          6,173 fF                     pass
bias_path_cal (tt, sc, fh)         worst 0.41 %                 pass
Planted faults (two)               both caught by LVS           pass
=================================  ===========================  ======

Magic extracts every gate finger as a device of its own, some 670 MOS against about
100 in the schematic, and a start-up transient on that netlist ran eight times longer
than on the schematic (4 us of it took 521 s against 64 s). make therefore merges the
parallel fingers of the extraction into one device with ng fingers, as the schematic
writes them (layout/fingers.py, 680 fingers into 138 devices), and both configurations
simulate that netlist, build/extracted/bias_path.merged.spice, which signoff checks
against the schematic. The same 4 us then took 75 s. Every wiring capacitor is kept.
signoff/extra/bias_path_layout.toml exists only for the extraction step, because the
two configurations can't be read while the netlist they name is missing.

Both planted faults are layout slips that LVS reports. In
tests/faults/copy_pair_on_xmn2.patch the copy group's last drain pair lands on XMN2's
drain, and LVS finds XMN1 at 10 um and XMN2 at 30 um of width against 20 um each. In
tests/faults/comparator_pair_order.patch the comparator pair's order repeats every
three drain pairs instead of four, which leaves XM1 at 60 um and XM2 at 100 um.

Kickback balance
----------------

The extraction gives the comparator inputs the wiring capacitance below (first cut).
vref also carries the copy from XMNC2 in the copy row, so it is the longer net, but it
also picks up more of the comparator's own internal nodes (int_p, int_n, tail and
reset), whose swing at each decision is the kickback.

======  ==========  ===========  =====================  ========
Net     to gnd      to vcc       to the comparator      total
======  ==========  ===========  =====================  ========
vref    17.8 fF     0.01 fF      13.0 fF                45.0 fF
vrep    11.4 fF     0.00 fF      4.9 fF                 18.8 fF
======  ==========  ===========  =====================  ========

In lna_core the two nets differ by 2.7 fF more. The route between the two cells is a
matched pair, so it adds alike to both. Sizing XCdum for equal capacitance to ground
would have grown it from 19 to about 37 fF, but the trip bench with the bias path
extracted moved the other way: 0.09, 0.19, 0.29 and 0.40 % at tt with XCdum at 6,
19, 37 and 54 fF on VREP, and -0.11 % with 19 fF on VREF. The coupling from the
comparator's nodes outweighs the capacitance to ground, so XCdum is now 6 fF (2 um),
where the trip bench reads 0.09, 0.25 and -0.06 % at tt, slow_cold and fast_hot against
0.19, 0.25 and 0.04 % with the old 19 fF. These runs were made on the first cut's
sizes, in scratch copies of the project (``signoff sim signoff/tonic_dband.toml trip``).

A size changed in circuits/ reaches bias_path with the next ``make gds``. In a scratch
copy, XRN at l = 20 um, XMN1 to XMN4 at 24 um by 4 um, the bit units and the fixed part
at l = 1.2 um, the comparator pair at l = 0.6 um and the latches at l = 2.5 um all
passed DRC and LVS with no change to the script.
