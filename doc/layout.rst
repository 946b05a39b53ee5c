Layout of lna_core
==================

lna_core is built by one Magic script, layout/lna_core.tcl, from the kit's device
generators. The npn13G2 cells and the bent R_B unit come from the kit's KLayout
PCells (layout/pcells.py) and are read into Magic with ``gds readonly true``. Every
device size sits in one block at the top of the script. ``make layout`` builds
build/layout/lna_core.gds and runs DRC and LVS through signoff, and ``make extract``
writes the extracted netlist.

.. image:: lna_core.png

Floorplan
---------

The HBTs sit in one row along the bottom, all in the same orientation, in the order
Q1a, Q1b, Q2a, Q2b, Qrep, Qref, Q3a, Q3b, Q4a, Q4b, so the replica and Qref are among
the middle stages. Each stage is two separately drawn Nx = 5 devices. Every emitter
has its own Metal3 strap down to the ground bus under the row, collectors leave on
Metal1 upwards to the c1 to c4 pads and bases downwards to b1 to b4.

Above the row each stage's bias lines take one strip: R_B, the damping rppd of the
base line, R_C/10 and the damping rppd of the collector line on the left, then the
short and damping caps (Csb, Cdb1, Cdb2, Csc, Cdc). The cap bottom plates join on a
Metal5 strip and a vertical Metal5 trunk to ground. The resistor ends rise to
TopMetal1 and the cap plates are reached on TopMetal2. VB and VCC come down the left
edge on TopMetal1 trunks and run along the bottom on TopMetal2 buses.

Under the HBT row are the replica's and the mirror's R_B chains, then the R_C, R_REF
and sense array, the sense caps, the mirror transistors with the four XCx plates, and
on the far right the DC blocks with the pad shunts.

Matching
--------

R_C, R_REF and the sense resistor share one 2.5 kohm unit (w 1 um, l 9.45 um) in a
row of 17, interdigitated as D C S R C S R C S R C S R C S R D, where D is a shorted
dummy. The replica's and the mirror's ten R_B each and the cascode bias resistor are
the stages' R_B unit, in one row with a shorted dummy at each end.

Area
----

The bounding box is 279,950 um2 (signoff figure lna_core.area_um2), dominated by the
damping caps and the four XCx plates. No compaction has been tried.

Results
-------

All from ``make layout`` (``signoff run signoff/core.toml --only drc,lvs``) on the
extracted layout.

============  =========================================================  =========
Check         Result                                                     Status
============  =========================================================  =========
DRC           7 rules fail, all around the mirror transistors' straps    fail
LVS           vb, x, isrc and vdd33 shorted to gnd (substrate net)       fail
core_s21      not run, because the extraction needs LVS to match         not run
============  =========================================================  =========
