# Logic flow: no delay target for ABC

The synthesis log showed ABC running without a delay target, because the flow's clock_period.txt was empty. The flow finds the period by matching `set clk_period N` or `-period N` in the SDC, and our SDC gives the period through the variables ref_period and fdiv_period. ABC_CLOCK_PERIOD_IN_PS is now set in flow/config.mk. With the speed script the mapped area did not change (14,154 um² before and after), so the target alone does not shorten the slow paths described in the note on setup at the slow corner.
