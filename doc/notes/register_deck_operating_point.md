# Pin timing: the ce register deck lost its operating point

## 1. Failure

After the read arming was made faster, the pin-timing bench failed at ss_cold before its first figure: "ce: the register does not capture 0 with settled data" (`make pins`). tt, ff_hot, sf_cold and fs_hot ran through.

## 2. Cause

The capture of a 0 starts the control active, with its slave held by a start line. The arming latch was started disarmed, as for every other deck, but an active control with its detector tied low arms itself, so the start lines fought the logic. At ss_cold gmin and source stepping both failed, the transient operating point took over, and it settled the flop idle, so the edge had nothing to capture (the deck's log and waveform).

## 3. Fix

A control that starts active starts armed. The same deck then finds its operating point by source stepping and captures the 0.
