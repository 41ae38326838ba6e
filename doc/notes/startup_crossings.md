# Start-up at the crossings

## 1. Failure

After the write path and the recovery were rebuilt, the powerup bench failed at two crossings of the ranges (`make crossings`, runs started on commit 8231264): at ss, 1.08 V, 85 C and at fs, 1.08 V, -20 C, the control forced active at power-up at code 7 was not idle at the bench's check, 2 ns after the supply ramp ends. It became idle 3.0 ns (ss) and 2.1 ns (fs) after the ramp ends, and the first read after that gave one sense-enable pulse and returned to idle. The five corners of the specification pass, and the same case passed at these crossings before the rebuild.

## 2. Cause

The case starts the control active with every bitline, the replica's included, at 0 V, so it must run a whole access before it is idle. The replica bitline is restored only through the 0.3 um precharge that the arming gates, since precharge is released while the control is active. The access then arms, the replica fires at code 7, its slowest, and the stop and clear end it. At ss and 85 C, and at fs and -20 C, at 1.08 V, that takes longer than the check allows (powerup bench waveforms of act and sense enable). With those nodes saved at ss, 1.08 V, 85 C (powerup bench's deck, commit 8231264), counted from the end of the ramp: the replica bitline was back and the detector low after 1.0 ns, helped by a stopd that came up partly high in the ramp and returned precharge for a while; the access armed and its replica row rose at 1.3 to 1.5 ns; the detector fired at 1.75 ns, sense enable and the stop at 2.0 ns; the clear rose at 2.5 ns and the active state fell at 2.75 ns. The restore and one access at code 7 each take about 1 ns there.

## 3. Fix

Not found yet. A 1.0 um arm-gated precharge, tried at both crossings on a copy of commit 8231264, moved the end at ss, 1.08 V, 85 C from 4.0 to 3.8 ns after the ramp starts, and both crossings still failed (powerup bench). Any change on the arming must be followed by a new pin-timing run, because the arming sets the replica row's rise and the clear's end. The failure stands in `signoff/pending` until a fix is found.
