# Replica and recovery: failures met

The control's recovery was shortened so that a read after a write fits in 3.2 ns at every corner (design note "Replica and recovery"). Each failure below was met on the way, in quick whole-macro runs of the pin-timing pattern (read, write, read back, read another row) at ss_cold and tt, code 7, and is kept with its cause and fix.

## 1. A wider actb driver delayed the access

The first cut widened the actb pull-up from 2.0 to 3.0 um to clear the active state sooner. The extra gate load on sb slowed the rising edge of sb, which comes through two stacked 1.2/0.18 um PMOS, so actb fell 40 ps later at ss_cold and every event of the access moved with it. The pull-up is 2.0 um again, and the clear pulls sb down through a 1.2 um NMOS in place of 0.6 um.

## 2. A stop reset held back by the write term

A direct arm pull-up on stopb did not release the stop in a write at once, because the write term (detw and wrarm) still pulled stopb down until wrarm fell, two gates after arm. The hold and write terms now share a foot, so the reset cuts every term that can still be on at that time.

## 3. An arm foot that delayed sense enable

With that foot and the reset pull-up on arm (4 um and 3 um of gate), arm rose 50 ps later at ss_cold, and the read arming rdarm rose 20 ps after the detector. Sense enable then waited for rdarm, and the split at code 7 rose from 346 to 430 mV at ss_cold. The foot and the pull-up now take act, which follows actb on a gate of its own, and the read term keeps its own path to ground, because rdarm falls with the clear and needs no foot.

## 4. Device count of the model's column deck

Copying the read-only replica enable whole into the model's rail put the column deck at 181 transistors, above the 180 that its test allows. The enable's rd pull-up is off in every deck that the model runs, so it is left out of the copy.
