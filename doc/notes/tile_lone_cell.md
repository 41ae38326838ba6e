# Bitcell tile: matching the lone bitcell

## 1. Design

The same GDS cell `sram_cell` is placed 36 times in the tile and is also written alone to `build/gds/sram_cell.gds`. Alone it has no substrate or NWell tie, and its avss is two Metal2 lines on its left and right edges, which only the tile's avss straps join. Its NWell (vdd) and substrate (vss) are therefore labelled as pieces of those ports, and vdd and avss are declared `joined`.

## 2. Failures

The first lone-cell match found no label for wl, and left the NWell and the right-hand avss line as unmatched nets. The wl text was on GatPoly with text type 25 and the NWell text on 31/25; the kit's Magic technology reads GatPoly labels only from 5/0 and NWell labels only from 31/0, so neither text reached a net. The right avss line is a separate piece in the lone cell, so it was an open until avss was declared joined.

The lone cell also fails LU.a and LU.b in the kit's DRC, because it holds no tie at all. This is expected of a bitcell, whose ties are in the tile's ring.

## 3. Fix

The wl text is on 5/0 and the NWell's vdd text on 31/0, and a second avss text marks the right-hand line. With `joined = ["vdd", "avss"]` the lone cell matches its schematic: 6 devices, sizes exact.

Note that the lone cell's extracted netlist carries the wire inside its own frame (about 0.4 fF on each bitline, 0.6 fF on each storage node). If the macro configuration simulates the extracted cell, the per-cell loads that `scripts/make_array.py` adds would count that wire a second time.
