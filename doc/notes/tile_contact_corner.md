# Bitcell tile: Metal1 endcap at the qb-side pull-up drain

## 1. Design

The bitcell is drawn by `scripts/draw_tile.py` with a strip of NMOS at each side and both pull-ups in one NWell in the middle. The qb node is an L of Metal1 that leaves the poly contact of the left inverter's gate, drops onto the drain of the qb-side pull-up and runs on to the qb contact of the right NMOS strip.

## 2. Failure

The first tile had one DRC error per cell, M1.c1 (Metal1 endcap enclosure of Cont, 0.05 um), at the pull-up drain contact. The Metal1 met that contact at the inside corner of the L, flush on its left and lower sides, and the deck wants a 0.05 um endcap on at least one of the sides that end there.

## 3. Fix

The lower bar of the L now starts 0.05 um left of the contact. The tile then read zero DRC errors and matched its schematic in LVS.
