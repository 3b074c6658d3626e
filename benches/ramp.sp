tame-pulse ramp: 10 ms VDD ramp under VDDH with RST_N held low, then one pulse
* ------------------------------------------------------------------------------
* ramp.sp  Slow VDD power-up with RST_N held low
* ------------------------------------------------------------------------------
.param code_bits=63 width=100 gap=5 ramp=10m held=1 tmax=5u
.include benches/common/ramp_body.spice
.end
