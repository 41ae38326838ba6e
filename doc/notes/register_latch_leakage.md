# Leakage of the registers and output latches

## 1. Result

The fourteen input registers and eight output latches leaked 40.5 and 18.2 nA at ff_hot, a quarter of the macro's idle current, and were resized with every timing they serve held. Their groups now leak 28.6 and 10.2 nA (`make groups`, ff_hot, extracted bitcell, every other block schematic, output latches holding 1). Cell decks of their own, a 2 us transient started from defined storage nodes at ff_hot, gave the figures below.

| Cell                        | Before (nA) | After (nA) |
|-----------------------------|-------------|------------|
| input_flop, each            | 2.631       | 1.675      |
| output_latch, q = 0, each   | 2.160       | 1.366      |
| output_latch, q = 1, each   | 2.271       | 1.281      |

## 2. Changes

In the register, the master keeper's pull-up is 0.15/1.5 um, qb doubles as the slave keeper, the ck and sb pull-ups are longer, and the mb pull-down is three stacked devices. The slave gates and the q driver are wider to hold the clock to q of the address registers, which set the wordline's timing. The q pull-down is 0.6 um, because q of the write-enable register ends a write: with 0.3 um it fell about 0.5 ns after the edge at ss_cold, and the read that followed a write armed late (design note "Read path with margin: failures met"). In the output latch, the two devices that hold q and state low join q to state, which holds the same value between reads, so they see no voltage. dout and doutb now carry the same gate area (0.2275 um2 each, against 0.099 and 0.333 before), so the latch no longer loads one amplifier output three times as much as the other.

## 3. What was tried and dropped

The data registers were to share one clock pair. The pair must drive nine flops and about 15 fF of wire, its ck arrived late, and q of a data register then reached 90 percent of its swing 674 ps after the edge at ss_cold against 594 ps with local clock inverters, while the write drivers need it within 0.6 ns. Taking ck straight from clk met that time but gave a hold of -80 ps. Every register keeps its local clock inverters.

## 4. Costs

Setup grew by about 100 ps at ss_cold, to 0.116 ns at most, because of the long keeper pull-up and the heavier master node, and the worst hold from 0.114 to 0.142 ns (pin_timing bench, five corners; the controller's flow constraints take both). The output latch's dout to q at ss_cold is 301 ps (274 before) with 10 fF on q, and a clear of the latch needs an amplifier pulse of 606 ps at ss_cold, against the 1.3 ns that the control gives there.
