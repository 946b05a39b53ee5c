* Lumped line models for the matching networks (not drawn)

* Four LC sections per line, sized from z0 and the electrical length deg at
* 140 GHz. The loss is a resistor across each section inductor, sized for a
* line Q of 15 at 140 GHz, so DC sees only the metal (rs, 0.36 ohm for 90
* degrees). Its Q rises as 1/f below the band, which errs on the safe side
* for the stability tests.
.subckt line a b gnd z0=50 deg=30
.param w0=8.796459e11 rad=1.745329e-2
.param ls={z0*deg*rad/w0/4}
.param cs={deg*rad/(w0*z0)/4}
.param rs={deg*1e-3}
.param rp={w0*ls/(1/15 - rs/(w0*ls))}
C0 a gnd {cs/2}
L1 a n1 {ls}
Rq1 a n1 {rp}
Rm1 n1 m1 {rs}
C1 m1 gnd {cs}
L2 m1 n2 {ls}
Rq2 m1 n2 {rp}
Rm2 n2 m2 {rs}
C2 m2 gnd {cs}
L3 m2 n3 {ls}
Rq3 m2 n3 {rp}
Rm3 n3 m3 {rs}
C3 m3 gnd {cs}
L4 m3 n4 {ls}
Rq4 m3 n4 {rp}
Rm4 n4 b {rs}
C4 b gnd {cs/2}
.ends line

* Shunt stub from a line node to its short, which is a cap_cmim in the core
* (bs or cs). Same line, so it also carries the stage's bias current.
.subckt stub a short gnd z0=50 deg=30
Xl a short gnd line z0={z0} deg={deg}
.ends stub
