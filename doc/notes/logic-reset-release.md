# Logic bench: register writes lost after the reset synchroniser

With the reset synchroniser in place, seven cases failed at once: fractional requests landed about 100 MHz off, and every start-up with automatic recalibration ran in the default mode. The bench's start-up wrote NINT, NFRAC and CTRL in the first cycles after rst_n rose. The register block now leaves reset two clk_ref edges after rst_n, so the first writes reached flops that were still in reset and were lost. The bench now waits three cycles after the release before its first write, and the start-up case measures pd's fall from the release itself (the third edge). The datasheet says when the registers take the first write.

The reset test could not show the original fault either. In a zero-delay simulation a flop is never inside its recovery window, so a release a few picoseconds before an edge gave the full 100-cycle wait with or without the synchroniser. The test now also checks that pd falls two to three clk_ref periods after rst_n rises, which fails on the design without the synchroniser (eight releases, every one early). The recovery window itself is covered by the flow, which times recovery and removal from the synchroniser's flop.
