tame-pulse ramp_high: 1 ms VDD ramp under VDDH with RST_N high, then reset and one pulse
* ------------------------------------------------------------------------------
* ramp_high.sp  VDD power-up with RST_N left high
* ------------------------------------------------------------------------------
.param code_bits=63 width=100 gap=5 ramp=1m held=0 tmax=1u
.include benches/common/ramp_body.spice
.end
