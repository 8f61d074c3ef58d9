.. Written by doc/plots.py from build/signoff/oravo. Edits are lost when it runs again.

Datasheet plots
===============

The plots were drawn from the signoff run tree ``build/signoff/oravo`` at the corners tt, slow, fast_50c, and the model curves from ``build/plots``. Run folders below are relative to the run tree.

The run tree records git commit dfa6224, with no tracked file changed.
The checkout was at 6e5114a when the plots were drawn, which need not be the commit that was simulated.
All 20 inputs hashed in its report.json match the working tree.

.. list-table::
   :header-rows: 1

   * - Plot
     - Result
     - Drawn from
   * - startup.png
     - made (transistor runs with core extracted by the project; bias and buffer schematic; fast (110 C) not shown: every run stopped at its first time point (kit varactor model above about 52.5 C))
     - per-cycle peak of v(xdut.tp) - v(xdut.tn) from startup.dat, enable at 10 ns in spec/startup/{tt,slow,fast_50c}_band_{0,7}
   * - pushing.png
     - made (transistor runs with core extracted by the project; bias and buffer schematic; fast (110 C) not shown: every run stopped at its first time point (kit varactor model above about 52.5 C))
     - kvdd_mhz_per_v from post.log in spec/push/{tt,slow,fast_50c}_band_{0..7}
   * - clock.png
     - made (band 3 at vtune_mid, transistor run with core extracted by the project; bias, buffer, div2 and divreset schematic; settled: every later cycle of both outputs swings over 90 % of vdd with duty within 50 ± 3 %)
     - v(outp) and v(outn) from clock_b3_mid.dat (band 3, vtune_mid), vdd from run.sp in spec/clock/tt
   * - divider.png
     - made (band 0 at vtune_max, tt, transistor run with core extracted by the project; bias, buffer, div2 and divreset schematic; dotted: clock valid (both outputs settled); 0 divider edges before it)
     - v(en), v(xdut.divrst), v(outp) and v(div2p) from clock_b0_max.dat (band 0, vtune_max, en low for 20 ns), vdd from run.sp in spec/clock/tt
   * - tuning.png
     - failed: build/plots/curves.tt/spec/curves/tt/curves.csv: no such file (the curves bench writes it, run by make plots); build/plots/curves.slow/spec/curves/slow/curves.csv: no such file (the curves bench writes it, run by make plots) (the earlier picture was removed)
     - model curves.csv (f_ghz against vtune_v), transistor f_bN_min_ghz and f_bN_max_ghz from the post.log of the tune pairs that ran band N, vtune_min and vtune_max from run.sp
