* ============================================================================
* noise_standin.sp             Behavioural stand-in for the read noise bench
* ============================================================================
* Test input only, so B-sources and ideal elements are used freely. It takes
* the place of sa_core.sp with the element and node names that read_noise
* uses. The weak cell is a real spot on a resistive line, a noiseless
* amplifier copies the line current into VL, and a shorted resistor feeds
* a known noise current into BL.

* ----------------------------------------------------------------------------
* Stand-in settings
* ----------------------------------------------------------------------------
* VL discharges at the mirrored line current and VR at vr_sink. The detector
* trips once either has dropped by race_trip. race_never stops both mirrors.
.param spot_bl=0
.param tfall=100n
.param cell_gate=0.9
.param line_res=1meg line_cap=200f
.param noise_res=1meg noise_gain=1
.param race_cap=10f race_trip=0.4
.param vr_sink=2n
.param race_never=0

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vclk   clks   0      pulse({vdd} 0 {tfall} 0.5n 0.5n 2.2u 10u)
rclk   clks   clk    1k

* ----------------------------------------------------------------------------
* Weak cell and line
* ----------------------------------------------------------------------------
.subckt standin_cell VSS
vg     g      VSS    {cell_gate}
.ends standin_cell

xcell  0      standin_cell

.model puf_spot_model puf_spot
nspbl  xcell.g bl    puf_spot_model i600={spot_bl}

* The line resistor is noiseless, so the spot and the generator below are
* the only noise at the input.
rbl    bl     0      {line_res} noisy=0
cbl    bl     0      {line_cap}

* noise generator, 4kT/noise_res times noise_gain squared into BL
vgen   gen    0      0
rgen   gen    0      {noise_res}
fgen   0      bl     vgen   {noise_gain}

* ----------------------------------------------------------------------------
* Race
* ----------------------------------------------------------------------------
.subckt standin_race VDD VSS CLK BL WLEN

* precharge while CLK is high
bprel  VDD    vl     i = (v(CLK) > 0.5*v(VDD)) * (v(VDD) - v(vl)) / 1k
bprer  VDD    vr     i = (v(CLK) > 0.5*v(VDD)) * (v(VDD) - v(vr)) / 1k

* mirrors while CLK is low, with a gain of one from the line current
bsinkl vl     VSS    i = (v(CLK) < 0.5*v(VDD)) * (1 - race_never) * v(BL) / line_res
bsinkr vr     VSS    i = (v(CLK) < 0.5*v(VDD)) * (1 - race_never) * vr_sink
cvl    vl     VSS    {race_cap}
cvr    vr     VSS    {race_cap}

* detector and word-line enable
ben    en     VSS    v = v(VDD) * (0.5 + 0.5*tanh((v(VDD) - min(v(vl), v(vr)) - race_trip) / 10m))
bwlen  WLEN   VSS    v = v(VDD) * (v(CLK) < 0.5*v(VDD)) * (v(en) < 0.5*v(VDD))

.ends standin_race

xsa    vdd    0      clk    bl     wlen   standin_race
