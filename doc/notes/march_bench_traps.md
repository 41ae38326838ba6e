# March C- bench: an unknown enable and a false sequence error

## 1. Design

The `bist` bench runs `march_cminus` against the real-number model in Icarus. Its testbench checks every access that the model samples against a table of the 320 accesses of March C-, holds the result for eight cycles, and starts a second march. Each fault of `tests/cases/bist_faults.txt` is an edit of a copy of the model, and a fault is flagged when the march ends with fail set.

## 2. Failure: the model saw an unknown enable

The first fault-free run passed the march, but the model counted one failed read. The testbench held rst_n low from time zero by its declaration, which is no negedge, so the controller's asynchronous reset branch did not run before the first rising clock edge. At that edge ce and we were still X. The model treats an unknown enable as a possible write to an unknown address, so it cleared every word to X and counted a failed read. The controller itself reset at the same edge, and the march's first element rewrote every word, so the march still passed and hid the event.

The testbench now starts with rst_n high and asserts it 1 ns later, ahead of the first edge, and the bench reports the model's failed reads in its summary (0 in the fault-free run, stand-in parameter file at tt, 1080 mV, code 1). The reset test had already asserted rst_n by an edge for the same reason.

## 3. Failure: $isunknown on a concatenation

After that fix the sequence check reported one error, at the first access, where ce, we, addr and din all matched the table. Icarus Verilog 13.0 returns 1 from `$isunknown({ce, we, addr})` even when every bit is known. A five-line module outside the bench showed the same result at every edge, while `$isunknown` on each signal alone was correct. The check now tests each signal on its own, and the fault-free run reports no sequence error.
