# Pump settled alone: start from the unloaded levels

## What failed

The closed-loop benches settle the pump alone before handing its node voltages to the macro.
Started from its DC operating point, the pump-only run stopped with 'timestep too small' at
the second clock edge (13 ns) at tt, with the earlier isolated-well pump and with
reltol 1e-4.

## Cause

At the operating point every stage sits near vddp. The first edges then flip the
cross-coupled stages with several volts across the flying capacitors at once.

## Fix

The run starts from the unloaded Dickson levels, stage k at vddp (1 + 0.87 k) and each flying
node one step below or at its stage, set with `.ic` without `uic`, and runs 8 us at
reltol 1e-3. The pump's output time constant is 1.2 to 1.7 us, so the remaining error after
8 us is a few millivolts.
