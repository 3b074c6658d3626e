Output stage state after VDD is lost
====================================

Every level shifter keeps its state once VDD is gone, because both input
pull-downs are then off. A bottom switch that was on when VDD collapsed stayed
on, and after a VDDH power-up with VDD absent the shifters came up with the
top switches off, so the electrode floated.

tp_drvbias now holds a VDD loss detector in the VDDH domain, an inverter of
VDD with a starved pull-up, whose output LOST rises once VDD is below the
NMOS threshold. LOST clears the bottom-switch shifters and sets the top-switch
and power-down shifters, so the channel ends with both bottom switches off,
both top switches on and the VDDH domain powered down. The detector draws
from VDDH while VDD is present, and the power-down current of the sleep bench
at fast_hot rose from 0.119 to 0.259 uA with it. That first detector asserted
below the lowest VDD at which the shifters flip, and its successor is
described in ``supply_collapse_shifter_stall.rst``.
``make scratch-vdd-loss`` runs the drivers bench on a copy with the reset
inputs tied to VSS (patch ``tests/scratch/without_vdd_loss_reset.patch``).
