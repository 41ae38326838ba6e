# Sense amplifier resolve time

## 1. Result

The sense amplifier misses its stage budget of 0.15 ns at ss_cold. In the `sa_offset` bench, sae at 50% to dout at 50% with a 60 mV split takes 227 ps at ss_cold (215 to 238 ps over the 30 seeded samples) and 144 ps at tt. From sae to q the amplifier and output latch take 0.49 ns at ss_cold, against 0.40 ns budgeted for the two stages together. The access-time row is judged by the whole-macro bench, and the access budget at ss_cold leaves about 1.9 ns in hand against the specification's 4 ns.

## 2. Cause

The first sizing (latch NMOS 2.0/0.4 um, latch PMOS 0.6/0.4 um, foot 1.0 um, output PMOS 0.3/0.26 um) took 273 ps at tt. Most of that was the weak output PMOS and a slow sae edge in the bench. The present design keeps the same NMOS gate area but at 4.0/0.2 um, strengthens the output PMOS and drives sae from a 10 um driver.

At 1.08 V and -20 C two effects remain. The tail idles near vdd and must be pulled down by the foot before the latch pair conducts. Both latch nodes then sag to about 0.63 V before one of them recovers, and at that level neither pair has much overdrive. Resizing the latch pairs moved the ss_cold figure by less than 10 ps. The foot width and the output PMOS move it most, and both are off with full supply across them between accesses, so speed costs idle current.

## 3. Trade-off

The variants below were run at nominal process (no mismatch), with the earlier 0.3 um output NMOS. Idle current is the amplifier's own supply current at ff_hot with sae and pcb low.

| Foot W (um) | Output PMOS W/L (um) | Idle current, ff_hot (nA) | Resolve, ss_cold (ps) | Resolve, tt (ps) |
|-------------|----------------------|---------------------------|-----------------------|------------------|
| 1.0         | 1.0/0.3              | 1.84                      | 261                   | 167              |
| 1.5         | 1.0/0.3              | 2.21                      | 238                   | 151              |
| 1.5         | 1.5/0.3              | 2.60                      | 227                   | 143              |
| 2.0         | 1.5/0.3              | 3.01                      | 216                   | 135              |
| 1.5         | 1.0/0.2              | 3.15                      | 216                   | 130              |

The third row is kept. With the 0.6 um output NMOS, its idle current is 2.68 nA. Reaching 150 ps at ss_cold would take a short, wide output PMOS (2.0/0.13 um with a 2.0 um foot gave 175 ps) at about 8 nA of off current each, and it was not pursued.
