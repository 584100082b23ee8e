# ctrl: reset release in the clk domain

rst_n is an asynchronous reset, and the loop model releases it at 36 ns, between clk edges. The div_clk domain already had a reset release synchroniser, but every clk-domain flop took rst_n straight on its clear pin. The release could therefore land inside a flop's recovery or removal window, and one part of the sequencer could leave reset a cycle before another. RTL simulation cannot show this, and the flow would only have timed it against an input delay that the top level does not provide.

## Fix

A two-flop reset release synchroniser on clk (clk_rst_meta_q, clk_rst_n_q) now clears every clk-domain flop. Assertion stays asynchronous, because rst_n clears both synchroniser flops at once. The SDC cuts rst_n itself, which drives only the clear pins of the two synchronisers, and the flow times each synchroniser's output as a recovery and removal check in its own domain.

The clk domain now leaves reset one or two clk edges later. The logic bench's register case read the version register 28 ns after the release and saw the reset value, so it now waits 0.1 us after reset before its first read. Every other case passed unchanged, with lock times moved by one count window at most (cold_start_ss locks at 16.9 us against 14.8 us before).

## Effect on the model's rows

We ran `build/boxqlock_model` before and after the change on parameter files that earlier `model` bench runs wrote from the extracted QVCO and bank. The files are those of /work/runs/wt_logic/model_tt and model_ss and of /work/runs/wt_bias/r14_base_ff2 (relock from each run's 125 C file). These are model figures from those files, not a new run of the bench.

| Corner | cold_start before (us) | after (us) | relock at 125 C before (ns) | after (ns) |
|---|---|---|---|---|
| tt | 16.848 | 16.832 | 300 | 300 |
| ss | 17.168 | 15.456 | 292 | 298 |
| ff | 18.736 | 18.768 | 254 | 254 |

Both rows keep their margin (20 us and 1000 ns).

## The reference-loss synchroniser

The clk-domain synchroniser of the reference-loss flag (lost_meta_q, lost_sync_q, lost_ack_q) was added with the reference-return fix at the same time as this synchroniser and took rst_n straight on its clear pins, so it could still leave reset a clk edge before the rest of the domain. It now clears from clk_rst_n_q like every other clk-domain flop (commit 22ab2c9). The logic bench gave failures = 0 of 103 cases after it (/work/runs/main_logic3), and the flow bench on the same RTL read a setup slack of 0.674 ns and a hold slack of 0.121 ns (/work/runs/main_flow), as the CI run of f713611 did.
