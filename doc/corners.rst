Crossed corners
===============

Design
------

The locked corners tie slow silicon to low supply and fast silicon to high supply, and tie the resistor and capacitor corners to the transistor corner. signoff/crossed/asadel_crossed.toml runs the short decks of the converter at the crossings that the specification's ranges also allow. It has the benches settle, comparator, hold, clkgen, stability and startup, the own rows of those benches with the limits of signoff/asadel.toml, and the first integrator extracted from its layout as in the converter's configuration. It is not part of CI. ``make crossed`` runs it once with ``signoff run``.

==========================  =======  =======  ======  ===========
corner                      process  supply   temp    passives
==========================  =======  =======  ======  ===========
ss_fast_cold                ss       1.98 V   -40 C   high
ss_fast_hot                 ss       1.98 V   105 C   high
tt_slow_cold                tt       1.62 V   -40 C   typical
tt_slow_hot                 tt       1.62 V   105 C   typical
tt_fast_cold                tt       1.98 V   -40 C   typical
tt_fast_hot                 tt       1.98 V   105 C   typical
ff_slow_cold                ff       1.62 V   -40 C   low
ff_slow_hot                 ff       1.62 V   105 C   low
ff_cold                     ff       1.98 V   -40 C   low
ss_cold_passives_low        ss       1.62 V   -40 C   low
ff_hot_passives_high        ff       1.98 V   105 C   high
==========================  =======  =======  ======  ===========

Results
-------

The table below comes from one ``make crossed`` on the design before the present amplifier, servo and summing-node clamps of the integrators, with the first integrator extracted and every other block as its schematic. Ten other simulations shared the eight cores for most of the run, and the settle and startup decks at ff_cold did not finish within signoff's 30 minutes, so they have no figure there. Those two were run again alone on the same design with ``signoff sim signoff/crossed/asadel_crossed.toml settle --corner ff_cold`` and ``startup``, and their figures fill the column. The decision at ff_cold is the other exception. make crossed found none there, and the figure comes from ``signoff sim signoff/crossed/asadel_crossed.toml comparator --corner ff_cold`` with the mended comparator bench (schematic). The same command gives 2.12 ns at ss_fast_cold, 2.76 ns at ff_slow_hot, 2.84 ns at ss_cold_passives_low and 2.28 ns at ff_hot_passives_high, close to the figures of make crossed. A bold figure misses its limit.

====================  ===============  ============  ===========  =========  ============  ============
row                   limit            ss_fast_cold  ff_slow_hot  ff_cold    ss_cold       ff_hot
                                                                             passives low  passives high
====================  ===============  ============  ===========  =========  ============  ============
settle                at most 0.05 %   0.0158        **0.0699**   0.0135     **0.336**     0.0391
settle_450            at most 0.05 %   0.0167        **0.0675**   0.0127     **0.321**     0.0404
settle_largest        at most 0.05 %   0.0169        **0.0675**   0.0160     **0.327**     0.0449
transfer              at least 55 ns   60.8          60.0         61.1       59.5          60.6
integ1_zero           within 10 mV     **-11.0**     **-37.6**    **-15.9**  -7.46         **+15.7**
integ2_zero           within 10 mV     **-14.0**     **-45.3**    **-19.6**  -0.86         **+29.2**
decision              at most 8 ns     2.11          2.76         1.57       2.84          2.27
window                at least 8 ns    22.5          27.5         13.6       28.0          26.7
hold_settle           at most 0.5 %    **0.749**     0.216        0.0174     **1.40**      0.0978
hold_settle_zero      at most 0.5 %    0.296         **1.14**     0.00316    0.00924       0.0104
hold_droop            within 1 mV      -0.029        **-47.0**    0.026      -0.042        0.024
residue_scale         -3 % to 0 %      **+0.94**     **-7.66**    -0.75      **-3.77**     **+0.19**
phase_gap             at least 0.2 ns  0.462         1.10         0.303      1.22          0.770
stability             at least 60 deg  83.6          85.3         89.4       63.4          88.9
integ1_window         at least 0 mV    252           **-195**     181        128           **-14.2**
integ2_window         at least 0 mV    278           **-99.0**    209        221           12.7
startup               at most 5 us     0             0            0          0             0
====================  ===============  ============  ===========  =========  ============  ============

What failed
-----------

Fast silicon at 1.62 V and 105 C is the hardest crossing. Both amplifier windows miss there by about as much as at ss_hot before the self-cascode, the integrators' zeros reach -38 mV and -45 mV, the hold droops by 47 mV over step 2, and the residue scale falls 7.7 % short. The first integrator also settles to 0.070 % there. At slow silicon with low passives the extracted integrator settles to 0.336 %, the same miss as at ss_cold, and the hold's residue follower settles to 1.40 %. At ff_cold the comparator deck first printed no decision time. The latch had decided, and then flipped in a long time step of the bench when p1d reset y (doc/failures.rst, decision at ff_cold). The causes of the other misses at the crossings are not yet known, except that the settling at slow silicon is the ss_cold miss of doc/failures.rst (extracted settling at the slow corners).

The droop at ff_slow_hot was the leak of the hold's top-plate pfets, whose gates on avdd sit only 0.22 V above vrefp at 1.62 V (doc/failures.rst, leak of the top-plate pfets). With the series pfets of the present hold, ``signoff sim signoff/crossed/asadel_crossed.toml hold --corner ff_slow_hot`` reads a droop of +0.0067 mV, hold_settle 0.0026 %, hold_settle_zero 0.020 % and residue_scale -5.03 %, first integrator extracted. The hold bench also read its settled follower levels inside the kick of the top plates until then, which is where the hold_settle misses of the table come from. With the present hold and bench the same command reads hold_settle 0.0032 % and residue_scale +0.63 % at ss_fast_cold, and hold_settle 0.0033 % and residue_scale -2.81 % at ss_cold_passives_low, so of the hold's rows only the residue scale still misses at ff_slow_hot and ss_fast_cold. The other benches have not been run again at the crossings.

Settling before the summing-node dummies
----------------------------------------

The settle deck was run at every crossing on the design before integ2's summing-node dummies with ``signoff sim signoff/crossed/asadel_crossed.toml settle --corner CORNER``, first integrator extracted. The settle figure is the worst of the 400 mV steps in the first transfer after a reset and of those in the middle of a conversion, and the table gives each of them. No crossing has been run on the present design, and ss_fast_hot, the four tt crossings and ff_slow_cold have no figures in the table above.

============  ===========  ===========  ==========  ==========  ==========  ===========  ==============
corner        settle       first rise   first fall  frame fall  frame rise  settle_450   settle_largest
============  ===========  ===========  ==========  ==========  ==========  ===========  ==============
tt_slow_cold  0.0369 %     0.0010 %     0.0025 %    0.0369 %    0.0042 %    0.0039 %     0.0040 %
tt_slow_hot   0.0353 %     0.0353 %     0.0149 %    0.0077 %    0.0322 %    0.0197 %     0.0187 %
tt_fast_cold  0.0387 %     0.0375 %     0.0036 %    0.0387 %    0.0294 %    0.0339 %     0.0335 %
tt_fast_hot   0.0299 %     0.0220 %     0.0006 %    0.0299 %    0.0207 %    0.0193 %     0.0189 %
ff_slow_cold  0.0490 %     0.0490 %     0.0210 %    0.0146 %    0.0405 %    0.0449 %     0.0441 %
ff_slow_hot   **0.0591 %** **0.0591 %** 0.0189 %    0.0081 %    0.0310 %    **0.159 %**  **0.161 %**
ff_cold       **0.0535 %** **0.0535 %** 0.0160 %    0.0299 %    0.0472 %    **0.0507 %** **0.0503 %**
ss_fast_cold  0.0404 %     0.0192 %     0.0089 %    0.0404 %    0.0155 %    0.0171 %     0.0163 %
ss_fast_hot   0.0297 %     0.0092 %     0.0090 %    0.0297 %    0.0130 %    0.0075 %     0.0072 %
============  ===========  ===========  ==========  ==========  ==========  ===========  ==============

Every crossing with typical and fast silicon meets the settle row except ff_slow_hot and ff_cold, where the rise of the first transfer after a reset reads 0.0591 % and 0.0535 %. Slow silicon at 1.98 V meets it at both temperatures. On the design before the present clock generator and half-plate balance the same deck read 0.116 % and 0.0489 % at ff_slow_hot and ff_cold (doc/failures.rst, rise of the first transfer at ff_slow_hot). integ1_zero lies between -1.8 mV and -4.7 mV at every crossing, and integ2_zero misses its 10 mV at tt_fast_cold, tt_fast_hot, ff_slow_cold, ff_slow_hot, ff_cold and ss_fast_hot (-10.6 mV to -15.3 mV).

No other crossing is mended yet, so no row of this configuration is a row of the converter's configuration, and every miss stands in signoff/pending under crossed_corners. The locked corners stay as they are.
