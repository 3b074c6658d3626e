Sequencer co-simulation rewound behind Icarus
=============================================

The sequencer's clock first reached d_cosim as an analog pulse through a kit
buffer. Each of its 470 edges in a pulse run forced the solver through small
steps, and ``make pulse`` wrote 14,308 time points. The clock, which reaches
only the RTL, was made a digital event (d_osc gated by d_and after the set
number of cycles), and with the step limit raised from 50 to 200 ns the same
run writes 2,061 points, with the charge mismatch at typical unchanged
(0.016965% and 0.016937%, schematic).

With the digital clock, the reset bench printed "Error: time reversal" from
the Icarus shim at the three swaps of the top switches. A clock event was
taken late in a long step, the RTL answered with an output change 300 ps
after the event, and d_cosim cut the step short to show that change, which
rewound the solver to before the event that Icarus had already simulated.
The outputs now follow the clock by 250 ns, more than the largest time step
of any deck (200 ns), so d_cosim never has to cut a step. Every edge of the
sequencer moves by the same 250 ns, and the wake figure, measured from the
PD_REQ fall, would have grown by the same amount. The clock now rises 250 ns
before the half microsecond, so the outputs change at the half microsecond
as they did with the analog clock.
