# Pin timing: testbench traps and the cycle limit

## 1. Clock edge in the block testbenches

The first block testbenches put only their own registers and the 15 fF spine on the clock pin. With the macro bench's clock driver the pin's edge was 64 to 74 ps (10 to 90 percent) at ss_cold, against 112 ps with all fifteen registers in the whole macro, because each register's clock input is a stacked inverter of 0.3 um devices. The clock input charge of one input flop over a whole edge, 1.66 fF at ss_cold, overstates its load during the edge and gave 119 ps. Each register left out of a testbench is now a 1.5 fF capacitor on the pin, which gives at most 114.5 ps at ss_cold and 61.0 ps at ff_hot, against 114.8 and 65.8 ps in the whole macro (pin_timing bench). The real load rises late in the edge, so the whole macro's edge crosses half supply about 9 ps sooner at ss_cold with the same 10 to 90 percent time.

## 2. Slow write enable

The first register runs ended 1.6 ns after the clock edge. The we register drives the feet of the eight write drivers (2.4 um each) and gates in the timing control through a 0.6/0.26 um PMOS, so at ss_cold weq reaches half supply 0.76 ns after clk and only 85 percent of the supply 1.45 ns after it. The run failed the settling check of its reference capture. The runs now end 2.4 ns after the edge. The 10 percent pushout of so slow an output allows 76 ps, so the criterion is looser for we than for the other inputs.

## 3. Cell measures at the end of the run

The whole-macro deck printed its stop time with four decimals and measured the cells at the unrounded time, and at a clock period of 2.337 ns (ff_hot) every measure fell outside the run. Rounding both alike did not cure it at 2.261 ns, since a measure at the last time point can still fall outside the run, so the cells are read 50 ps before the end.

## 4. What sets the minimum cycle

At ss_cold the macro fails at a 4.36 ns period and works at 4.45 ns. The failure is the write that follows the read from standby (a run at 4.36 ns with the control nodes saved, extracted cell, schematic periphery). The read's precharge returns 4.06 ns after its edge, and only then does the replica bitline start to recover, so the replica detector falls 0.46 ns after the next edge and the delayed detector (detd) 0.53 ns after that. The write's active state sets 0.59 ns after its edge, as it does from idle, and the stale detd clears it 0.85 ns later. Precharge then returns while the wordline (up from 1.18 to 2.51 ns after the edge) and the write mux (on from 1.71 ns) are still on, the bitline falls only to 0.28 V, and the cell keeps its data. The read that follows returns the old word. At ff_hot a failure with the same signature appears at 2.18 ns.

The minimum cycle is therefore the time to the return of precharge plus the recovery of the replica bitline and the detector chain, not the access time. Nothing flags a violation: a write that comes too soon is lost. The clear is gated by the active state but not by the age of the detector, and the delay chain's weak 0.35 um pull-ups make it slow to fall. This is recorded as a limit in the datasheet's pin timing and is not changed here.
