# Start-up at the crossings

## 1. Failure

After the write path and the recovery were rebuilt, the powerup bench failed at two crossings of the ranges (`make crossings`, runs started on commit 8231264): at ss, 1.08 V, 85 C and at fs, 1.08 V, -20 C, the control forced active at power-up at code 7 was not idle at the bench's check, 2 ns after the supply ramp ends. It became idle 3.0 ns (ss) and 2.1 ns (fs) after the ramp ends, and the first read after that gave one sense-enable pulse and returned to idle. The five corners of the specification pass, and the same case passed at these crossings before the rebuild.

## 2. Cause

The case starts the control active with every bitline, the replica's included, at 0 V. Active, precharge is released, so the replica bitline is restored only through the 0.3 um precharge that the arming gates, which must charge the line and the code-7 trim loads before the detector falls and the access can arm, fire and clear itself. At ss and 85 C, and at fs and -20 C at 1.08 V, that takes longer than the check allows (powerup bench waveforms of act and sense enable).

## 3. Fix

Not made. A wider arm-gated precharge restores the line sooner, but its gate loads the arming, which sets the replica row's rise and the clear's end, so the change must be followed by a new pin-timing run and the readback rows at the minimum cycle. The failure stands in `signoff/pending` until then.
