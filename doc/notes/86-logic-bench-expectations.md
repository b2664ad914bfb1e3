# 86: two logic bench expectations that the search does not meet, and which was right

**Seen.** The first run of models/tb_bandsel.sv on the RTL: 74 checks passed, 2 failed.
- auto_cycled: with the band already right, AUTO low for 16 CLK and high again; the bench
  expected LOCK to drop while the new search ran, and it stayed 1.
- clk_stopped: CLK stopped for 2 us at edge 36 (the settle after the toggle at 32) and resumed;
  the bench expected LOCK within 40 CLK, and it came 46 CLK after the first edge.

**Cause.** Both are the search doing what its description says, with the bench's count wrong.
A search restarted by AUTO judges the running windows, and the window before AUTO rose was on the
same band: when the first judging edge after AUTO's 3-flop synchroniser finds that window and its
own good, the search ends on that edge and LOCK is never cleared. After a stop in the settle, the
settle's end loads the next window's start from the count's synchroniser, which still holds the
count from before the stop: that window spans the stop, reads bad (it holds every edge of the stop), and
toggles the band once more; the search needs 14 + 14 + 8 CLK after it.

**Fix.** The checks follow the design: AUTO cycled on the right band keeps the band and has LOCK
1 again 20 CLK after AUTO rose (it drops once meanwhile in this run); a stop mid-search allows
64 CLK after CLK resumes. rtl/cicsom_bandsel.sv's header says both. The stop while locked was
right from the start: the spanning window is one bad window, LOCK holds with the IF there and
falls 16 CLK after CLK resumes when the IF went during the stop (at most 24: the spanning
window's rest and two whole windows).
