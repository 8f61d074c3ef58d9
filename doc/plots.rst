.. Written by doc/plots.py from build/signoff/oravo. Edits are lost when it runs again.

Datasheet plots
===============

The plots were drawn from the signoff run tree ``build/signoff/oravo`` at the corners tt, slow, fast_50c, and the model curves from ``build/plots``. Run folders below are relative to the run tree.

The run tree records git commit 5446410, with no tracked file changed.
The checkout was at 5446410 when the plots were drawn, which need not be the commit that was simulated.
All 15 inputs hashed in its report.json match the working tree.

.. list-table::
   :header-rows: 1

   * - Plot
     - Result
     - Drawn from
   * - startup.png
     - made (transistor runs with core extracted by the project, bias and buffer schematic; fast (110 C) not shown: every run stopped at its first time point (kit varactor model above about 52.5 C))
     - per-cycle peak of v(xdut.tp) - v(xdut.tn) from startup.dat, enable at 10 ns in spec/startup/{tt,slow,fast_50c}_band_{0,7}
   * - pushing.png
     - made (transistor runs with core extracted by the project, bias and buffer schematic; fast (110 C) not shown: every run stopped at its first time point (kit varactor model above about 52.5 C))
     - kvdd_mhz_per_v from post.log in spec/push/{tt,slow,fast_50c}_band_{0..7}
   * - clock.png
     - made (band 3 at vtune_mid, transistor run with core extracted by the project, bias and buffer schematic; settled: every later cycle of both outputs swings over 90 % of vdd with duty within 50 ± 3 %)
     - v(outp) and v(outn) from clock_b3_mid.dat (band 3, vtune_mid), vdd from run.sp in spec/clock/tt
   * - tuning.png
     - made (lines: Verilog-A model, shaded: 2.2 to 2.6 GHz; markers: transistor runs with core extracted by the project, bias and buffer schematic; model against transistor band ends: largest difference +0.24 % (fast_50c, band 0, vtune 1 V); fast (110 C) not shown: every run stopped by 11.0 ns, with enable at 10 ns (kit varactor model above about 52.5 C))
     - model curves.csv (f_ghz against vtune_v), transistor f_bN_min_ghz and f_bN_max_ghz from the tune bench's post.log, vtune_min and vtune_max from run.sp in build/plots/curves.CORNER/spec/curves/CORNER/curves.csv, spec/tune/{tt,slow,fast_50c}
