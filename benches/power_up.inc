* rails, reference, clock and reset of a power-up, shared by the start-up benches

* timing
* Reset is released 2 us after VCC starts. IREF ramps with VDD33 unless iref_delay
* holds it back further. t_ready is the latest of reset's last release and the ends of
* the rails' and IREF's ramps (t_rail and vdd33_ramp, 1 us unless a case slows them);
* the clock stops 45 periods after it, which leaves the search (limit 40 clocks) all
* it may take and spares the transient the idle clock. reset_again=1 pulls RST_N low
* 2.63 us after its release, between the trials of bits 3 and 2.
.param t_rail=1u vdd33_ramp=1u vcc_delay=0 vdd33_delay=0 iref_delay=0 iref_on=1 reset_again=0
.param t_release={vcc_delay+2.03u}
.param t_again={t_release+2.63u}
.param iref_start={max(vdd33_delay,iref_delay)}
.param t_ready={max(max(t_release, reset_again*(t_again+101n)), max(vcc_delay+1n+t_rail, iref_start+1n+vdd33_ramp))}
.param clock_count={ceil((t_ready+4.5u)/100n)}

* rails, each through 50 mohm of package and grid
Vvcc vcc_src 0 pwl(0 0 {vcc_delay+1n} 0 {vcc_delay+1n+t_rail} {vdd})
Rvcc vcc_src vcc 0.05
Vvdd33 vdd33_src 0 pwl(0 0 {vdd33_delay+1n} 0 {vdd33_delay+1n+vdd33_ramp} {vdd33})
Rvdd33 vdd33_src vdd33 0.05

* IREF, 20 uA from the chip's reference with 100 Mohm of output resistance
Iiref 0 iref pwl(0 0 {iref_start+1n} 0 {iref_start+1n+vdd33_ramp} {20u*iref_on})
Riref iref 0 100meg

* 10 MHz clock through 50 ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n {clock_count})
Rclk clk_src clk 50

* RST_N, released once; reset_again=1 pulls it low for 100 ns in the middle of the search
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd} {t_again} {vdd}
+ {t_again+1n} {vdd*(1-reset_again)} {t_again+100n} {vdd*(1-reset_again)} {t_again+101n} {vdd})
Rrst rst_src rst_n 50
