Level shifter powered up with OUT high while VDD was absent
===========================================================

The first tp_lvlshift had a plain cross-coupled pair (OUT pull-up 0.42/4,
OUTB pull-up 0.42/2) and a long keeper (0.42/8). With VDD held at 0 V and
VDDH ramped from 0 V, the latch settled with OUT high, so the slow gate driver
turned the bottom switch on. The drivers bench printed bottom_gate_off_v =
5.0 V at typical.

The cause is a race in weak inversion. Both input pull-downs are off with VDD
absent, and near VDDH = 1 V the OUT pull-up carried more subthreshold current
than the OUTB pull-up, although it is the weaker device in strong inversion.

The fix makes the race one-sided at every ramp rate. The OUT pull-up is a
stacked pair of 0.42/4 devices, the OUTB pull-up is 0.42/0.8, and the keeper
on OUT is 0.42/0.5. A scratch sweep of the final shifter and both drivers
(tt 27 C, ss, ff, sf at 0 and 85 C, fs 0 C; ramps of 1 us, 10 us, 100 us and
1 ms to 5.5 V, and tt 27 C and ss 85 C to 4.5 V) kept the bottom gate below
21 mV in every case. The drivers bench prints 9 to 20 mV at its corners.

Note that the shifter keeps its state if VDD collapses while its input is
high, so it only powers up cleared.
