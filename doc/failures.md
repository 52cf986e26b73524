# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the sources.

## Controller

- **CK glitch at every rising edge of TRACK.** The first cut gated TRACK with a flip-flop clocked by TRACK's own rising edge, so in extended hold CK rose with TRACK and fell again one clock-to-output delay later (a zero-width pulse in Icarus, a runt on silicon). The gate enable is now a latch that is transparent while TRACK is low, the usual clock-gate structure, so the enable is settled before TRACK rises.
- **A hold edge counted while CK was already low.** Detecting the hold edge on TRACK let the TRACK edge at the end of a stretched hold start a second count, and the hold capacitor was never refreshed again. The count now starts only on a falling edge of CK itself, sampled on CLK together with TM.
- **A mode entered during a hold acted on the edge before it.** The synchronised edge reached the counter two CLK periods after TRACK fell, so TM 10 entered in those two periods stretched the hold that had already begun. TM is now sampled in the same CLK periods as CK, and a count starts only when TM was 10 at the first sample after the edge.

## Testbenches

- **`$isunknown` in Icarus 13.** It returned true on a fully known vector inside the controller testbench, so every output read as unknown. The testbench uses the reduction-XOR test against `1'bx` instead.
