* Lumped line models for the matching networks (not drawn)

* Four LC sections per line, sized from z0 and the electrical length deg at
* 140 GHz, with a line Q of 15 at 140 GHz and the metal's own resistance
* (rs, 0.36 ohm for 90 degrees) in series.
*
* line_q selects the loss model. With 0 (the default) the loss is a resistor
* across each section inductor, so DC sees only the metal. Its Q rises as 1/f
* below the band, which errs on the safe side there, but falls as 1/f above
* it, to 7 at 300 GHz. With 1 the loss is a resistor in series with each
* section inductor, bypassed by a small inductor so DC still sees only the
* metal. Its Q is least at 140 GHz (15) and rises on either side, to 19.6 at
* 300 GHz, as a real line's does above the band; the section's own inductor
* is reduced by the bypass's reactance at 140 GHz.
.param line_q=0

.subckt line a b gnd z0=50 deg=30 model={line_q}
.param w0=8.796459e11 rad=1.745329e-2
.param ls={z0*deg*rad/w0/4}
.param cs={deg*rad/(w0*z0)/4}
.param rs={deg*1e-3}
.if (model == 1)
.param rh={2*(w0*ls/15 - rs)}
.param lh={rh/w0}
.param lm={ls - lh/2}
C0 a gnd {cs/2}
L1 a h1 {lm}
Rh1 h1 n1 {rh}
Lh1 h1 n1 {lh}
Rm1 n1 m1 {rs}
C1 m1 gnd {cs}
L2 m1 h2 {lm}
Rh2 h2 n2 {rh}
Lh2 h2 n2 {lh}
Rm2 n2 m2 {rs}
C2 m2 gnd {cs}
L3 m2 h3 {lm}
Rh3 h3 n3 {rh}
Lh3 h3 n3 {lh}
Rm3 n3 m3 {rs}
C3 m3 gnd {cs}
L4 m3 h4 {lm}
Rh4 h4 n4 {rh}
Lh4 h4 n4 {lh}
Rm4 n4 b {rs}
C4 b gnd {cs/2}
.else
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
.endif
.ends line

* Shunt stub from a line node to its short, which is a cap_cmim in the core
* (bs or cs). Same line, so it also carries the stage's bias current.
.subckt stub a short gnd z0=50 deg=30 model={line_q}
Xl a short gnd line z0={z0} deg={deg} model={model}
.ends stub

* Open stub from a stub's short (cs or bs): a quarter wave at 140 GHz shorts that node
* in the band, so the series RC beside it damps only below the band. Its far end is
* left open and carries no DC.
.subckt open_end a gnd z0=50 deg=90 model={line_q}
Xl a end gnd line z0={z0} deg={deg} model={model}
.ends open_end
