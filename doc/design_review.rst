Design review
=============

The plan was reviewed seven times as the work went on, each time by working
concrete cases through it. Four of those reviews have rows here, each in a
section of its own with its rows numbered from 1.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Section and rows
     - What was reviewed
     - When
   * - First review of the plan, rows 1 to 9
     - The whole plan
     - Before any design work
   * - Second review of the plan, rows 1 to 4
     - The plan, read again
     - After the first review
   * - Review of the solver and study work, rows 1 to 5
     - The plans of the reference solver and the h-gamma study
     - Before the solver and study were filed
   * - Review of the default mode and the driver model, rows 1 to 5
     - The plans of the default mode and the driver model
     - Before the driver model was filed

The other sections hold cases that the work itself found, each under the part
whose building or trial found it, and one holds what a review of the code
found. The three later reviews, of the current-source stage model, of the
whole-path plan and of the stage sample and transistor pass, have no rows here
yet.

Each table gives the failing case with its severity, the fix, and the test or
run that covers it. Where that test comes with a part that is not built yet,
the cell names the part's row in ``signoff/pending``.

First review of the plan
------------------------

The reviewers had no part in the plan and worked their cases with sky130 layer
values and real loads. The architecture was changed for every finding, and no
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On ``fork_li1`` (20 um li1 trunk, 10 um and 200 um branches, 4 fF
       pins) the near sink has k = 0.196 and n = 0.608, and its 50% step
       delay is 7.18 ps against 12.88 ps exact (-44%). With 2.3 kohm of
       driver resistance it still misses by -22%, and the Elmore-ratio rule
       no longer calls it near.
     - High
     - Near-driver sinks are defined on the wire alone, and only pin nodes
       are gated. h-gamma cannot meet the bound at these sinks, so its
       classes list every miss under ``olva:miss:`` rather than widen the
       bound, and the default mode sends nets with a sink outside the
       validated region to the reference solver.
     - The h-gamma study (``olva prove study``, the ``study`` bench of
       ``signoff run``) measures the case: the ``fork_li1`` near sink misses
       by -44.4% under a step and stands in ``signoff/pending`` as
       ``olva:miss:fork_li1/s1:A/step``, with 141 rows of ``bus50`` beside
       it, and ``prove_study::listed_rows_of_fork_li1_are_judged_by_value``
       holds those rows by value. The near-driver rule is
       ``prove::study::tests::near_driver_boundary_is_a_quarter_of_the_farthest``.
       The default mode sends the net to the own solver:
       ``net_command::the_near_sink_of_fork_li1_meets_the_solver_in_the_default_mode``
       holds the near sink within 0.1% of the solver there, and the
       ``shipped_mode`` row of ``signoff run`` holds the default mode to 5%
       or 2 ps against ngspice on every case (worst -1.67%).
   * - 2
     - For ``olva_inv_svt`` falling at ``tt_025C_1v20`` with a 50 ps input
       and 20 to 250 fF loads, a resistor's slew grows 2.0 times as fast with
       load as its delay, a transistor's about 1.25 to 1.35 times. One ramp
       and one resistor per input slew then miss delay or slew by about 20% at
       large loads.
     - High
     - t0, tr and Rd are solved at every (input slew, load) point from the
       20%, 50% and 80% crossings and interpolated at the net's total
       capacitance. A driver that misses at a corner is left out of the SDF
       there.
     - Driver model playback at off-grid loads and the driver-plus-net class
       come with later parts, pending as ``olva:todo:driver-playback``,
       ``olva:todo:proof:driver-playback`` and
       ``olva:todo:proof:driver-plus-net``.
   * - 3
     - The library at ``tt_025C_1v20`` would copy ``nom_voltage : 1.8`` from
       the only 25 C kit header beside 1.2 V operating conditions, and both
       ``olva_5v0`` libraries would do the same.
     - High
     - Units, thresholds and slew derate come from the kit header.
       ``nom_*``, ``operating_conditions`` and ``voltage_map`` come from the
       corner.
     - The unit test ``liberty::tests::nom_voltage_from_corner`` (the writer
       at ``tt_025C_1v20`` writes ``nom_voltage`` 1.2) and the liberty check
       of ``signoff run signoff/olva_1v8.toml`` at ``tt_025C_1v80`` and
       ``tt_025C_1v20``. The 5 V corners come with
       ``olva:todo:olva_inv_5v``.
   * - 4
     - The reference check judges only kit cells at corners the kit ships,
       and the libraries held only ``olva_inv_*`` cells, so the check had
       nothing to judge.
     - High
     - ``sky130_fd_sc_hd__inv_1``, ``__inv_2`` and ``__inv_4`` are
       characterised from the kit's SPICE by the same code into ``olva_1v8``.
       The kit ships no table at 1.2 V, 3.3 V or 5.0 V.
     - The reference check of ``signoff run signoff/olva_1v8.toml``, which
       judges the three kit inverters characterised by ``olva char`` at
       ``tt_025C_1v80``.
   * - 5
     - A step has tr = 0 and the source node has an Elmore delay of 0, so the
       solver's first step is 0 and every step run ends at the 2,000,000-step
       limit. The source node's moments are all 0, so mu = 0/0.
     - Medium
     - The first step comes from the smallest positive value among tr and
       the Elmore delays of nodes other than the source. The source node is
       left out of fits, invariants and classes, and a non-finite mu, mu2, n,
       lambda or l is an error naming the node.
     - ``invariants::wire_only_runs_leave_the_driver_pin_out`` on
       ``fork_li1`` (the driver pin, which is the source, has zero moments and
       no fit, and every other node has a finite one),
       ``invariants::n_and_lambda_are_positive_on_every_tree_and_mesh``
       (every node but the source of all 615 cases), and
       ``hgamma::tests::refuses_what_no_rc_net_gives`` (zero moments are
       refused as mu = NaN). The solver takes its first step from the
       smallest positive Elmore delay and gives the source the input itself:
       ``transient::source_follows_the_input``,
       ``transient::single_pole_matches_its_closed_form`` (a step on
       ``single_pole``) and the ``solver`` bench of ``signoff run``, whose
       step runs on all 615 cases start with the driver pin as the source.
   * - 6
     - In the 50% step table on a 0.025 grid, 534 cells miss 0.05%, the worst
       by 3.7% at k = 0.61, n = 1.04. The slope there has no jump, so a jump
       test flags nothing, and a finer grid adds misses.
     - Medium
     - Every cell is compared with the direct solve at its centre and edge
       midpoints, and a cell that misses 0.05% sends its nodes to the direct
       route. The grid size is fixed and ``build.rs`` runs at
       ``opt-level = 3``.
     - ``build.rs`` prints the flagged cells of every table on each build:
       963 of 9,936 step cells at 50% (1,263 at 20%, 717 at 80%), which
       counts the dip band, the cells where the step model stays above the
       threshold at some corners, and the cells with n just below 1 where the
       crossing is vanishingly small. ``grid::build`` is the check, and
       ``grid::tests::a_miss_is_judged_on_the_share_of_the_direct_value``
       holds its limit just inside and just past 0.05%.
       ``routes::a_flagged_cell_takes_the_direct_solve`` sends a node in a
       flagged step cell and one in a flagged ramp cell to the direct route,
       and ``routes::bilinear_reproduces_a_bilinear_function_off_the_grid``,
       ``routes::trilinear_reproduces_a_trilinear_function_off_the_grid`` and
       ``routes::a_swapped_corner_shows_in_the_interpolation`` test the
       interpolation off the grid and in the last interval of every axis.
   * - 7
     - Benches ran twice, faults re-ran whole benches, and ramps of 0.2, 1
       and 5 times each node's Elmore delay were separate runs (about 40,000
       per engine). CI took more than 60 minutes on two cores.
     - Medium
     - Each net is simulated once with a step in both engines and every ramp
       is formed by superposition. Benches run only under ``signoff run``,
       and each fault checks only the net or cell that its patch affects.
       The budget is 45 minutes.
     - The CI log of ``.ci/run`` prints each step's time. The faults
       ``n_mu_over_mu2`` and ``l_sign`` each run one test on ``single_pole``,
       and ``kohm_as_ohm`` checks ``line_li1`` alone. The ``solver`` bench
       simulates each net once with a step in each simulator, forms its ramps
       by superposition, and runs once under ``signoff run`` and never under
       ``make check``. The other benches come with their rows in
       ``olva:todo:proof:*``. The ``study`` bench simulates each copy of
       each net once with a step and runs under ``signoff run`` only (123 s
       for both benches on 8 cores), and the fault ``n_mu_over_mu2`` runs
       its ramp class on ``single_pole`` alone.
   * - 8
     - An ``olva_5v0`` path at ``tt_025C_5v00`` on ``line_li1`` carried
       ``*L`` loads of ``olva_inv_svt`` at 1.8 V (about 4 fF) while the 5 V
       gate is about 10 fF, so the far-end delay was about 31% low.
     - High
     - Each sink's load is the pin capacitance of its ``*D`` cell in the
       Liberty of the corner being run, and a ``*L`` that differs from it by
       more than 1% is refused.
     - ``spef::tests::star_l_just_past_one_percent_is_refused`` (a ``*L``
       1.01% above or below the Liberty is refused, 0.99% is not, and the
       Liberty's value is used), ``spef::tests::sink_loads_come_from_the_liberty``
       and ``net_command::refused_nets_exit_with_status_two``. The
       ``olva_5v0`` path cases come with ``olva:todo:olva_inv_5v`` and
       ``olva:todo:proof:whole-paths``.
   * - 9
     - ``olva_inv_hvt`` misses an arc at ``tt_025C_1v20`` and is left out of
       that library, but the configuration still names it. Listed under
       ``olva:miss:``, the verdict is FAIL, not OPEN.
     - Medium
     - Left-out cells and corners are listed under the sign-off tool's own
       keys, ``NAME:liberty:CELL/CORNER/present`` and
       ``NAME:liberty:CORNER/present``, with the measured error.
     - The tests of the pending-list check in ``src/pending.rs`` (one case
       for each kind of row) and ``olva pending signoff/pending``, run by
       ``make check``.

Found while building the tables
-------------------------------

One more case was found by the table build itself. It has no fix in the
architecture's terms, because the grid is fixed by number, so the table
gives the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The ramp table's l axis, ten points to a decade, is too coarse for
       0.05%. At k = 1, n = 1, 50% the crossing at the geometric middle of
       l = 1 to 1.259 is 1.3061, and interpolation in log l gives 1.3111
       (0.39%). Of the ramp cells, 121,728 of 198,720 are flagged at 20%,
       95,288 at 50% and 58,003 at 80%.
     - Low
     - Interpolation is linear in l within a cell. On the l edges of every
       fourth k and n point (13,440 midpoints for each threshold) this cut
       the misses from 13,300 to 7,068 at 20%, from 12,841 to 5,360 at 50%
       and from 11,066 to 3,085 at 80%. The rest take the direct route,
       which is exact and costs only time, and ``olva net`` on all 615 cases
       takes under a second. A denser l axis was not adopted, because 40
       points to a decade still left 1,597, 713 and 774 of 53,760 midpoints
       missing. These samples were measured by a probe program that is not
       part of the project.
     - The table build's counts on every build, and
       ``routes::a_flagged_cell_takes_the_direct_solve``.

Found while building the h-gamma study
--------------------------------------

Three more cases came out of the study's own runs. The method is measured as
it is, so the first two have no fix in the study and are listed instead.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The quarter-Elmore rule does not find every shielded sink. The far
       sink ``s2:A`` of ``random_tree_s1_134`` with every resistance times 5
       has k = 0.41 and n = 0.51, and h-gamma's 50% step delay is 25.76 ps
       against 44.47 ps exact (-42%). 232 of 19,266 far step points miss 5% or
       2 ps.
     - High
     - None in the study, because the rule is fixed before any error is
       measured and the class measures the method as it is. Each miss is
       listed, and the default mode is to send such sinks to the own solver
       by their (k, l) bin, not by the rule.
     - The ``step_far`` class and its rows in ``signoff/pending``. The point
       was recomputed outside the project with numpy and mpmath and agreed
       to every printed digit. In the default mode its bin (k 0.4 to 0.5,
       the step) is outside the validated region, so the net takes the
       exact route (``src/validity.rs``, and the ``shipped_mode`` row).
   * - 2
     - No bound that the specification allows holds the near-driver step
       class: 281 of its 6,309 points miss 10% or 4 ps, the largest share of
       the bound a slew 77% (67.7 ps) long and the largest relative error a
       delay 99.4% short.
     - Medium
     - The class takes 10% or 4 ps, the widest allowed, and lists the rest.
     - The ``hgamma_step_near`` row of ``signoff run`` and
       ``prove::study::tests::error_and_bound_at_hand_values``.
   * - 3
     - A copy with every capacitance times 5, sink pins included, is the copy
       with every resistance times 5 again: both scale every time by 5, so
       every miss of the one was listed twice.
     - Low
     - The capacitance copy scales the SPEF's capacitors and keeps the
       Liberty's pin loads, which makes it a new, wire-dominated shape.
     - The ``c5`` rows of ``build/study/errors.csv`` differ from the ``r5``
       rows (the ``fork_li1`` near sink has k 0.198 and n 0.695 in ``c5``
       against 0.196 and 0.612).

Second review of the plan
-------------------------

Four more cases were found later by reading the plan. Cases 1 and 3 are met
by the validated region and its seed-2 check. Case 2 was looked at with one
ngspice run of the driver alone, and cases 2 and 4 are held open by their
pending rows, with the rule that their parts will follow in the Fix column. The severity is this project's own rating, because the
cases were filed without one.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - k, n and l are dimensionless, so scaling every capacitance by 5 keeps
       a (k, l) bin validated by the 2 ps allowance on fast seed-1 sinks while
       the scaled net misses by 9 ps. Slower nets in such bins miss by 20% or
       more.
     - High
     - Bins are validated on relative error alone (5%), and copies of the
       seed-2 nets with R or C scaled up are added to the check.
     - The study's ``r5`` copies show the premise: of the 6,820 sink and
       ramp points of its nets as read, 1,807 pass only by the 2 ps floor,
       and 872 of those miss when every resistance is scaled by 5.
       ``olva prove region`` judges bins on relative error alone
       (``region::tests::four_percent_is_inside_and_just_past_it_is_not``),
       and the ``region_unseen`` row of ``signoff run`` holds the in-region
       points of the seed-2 nets, as read and with R or C times 5, to 5% or
       2 ps: 55,176 figures, worst -2.58%, no floor-only pass.
   * - 2
     - The transistor sees about 8 fF near the driver while OLVA reads tr at
       the total of 16 fF, an 8 ps error on resistive nets. A driver missing
       for that reason would drop out of the SDF while sign-off passes.
     - High
     - The source parameters are looked up at a capacitance iterated to match
       the charge that the RC network draws during the transition, and CI
       fails if a required driver is absent from the SDF.
     - The charge-matched load is built: on the case it settles at 8.66 fF
       in 4 rounds, and against the transistor in ngspice the far node's
       slew is 6.0% long, listed in ``signoff/pending``
       (``driver_model::the_shielded_case_holds_against_the_transistor_in_ngspice``).
       The SDF part is not built, pending as
       ``olva:todo:case:source-at-total-cap`` with ``olva:todo:sdf``.
   * - 3
     - The validated region is measured only at l = 0, 0.2, 1 and 5, while
       real nets use every l. A sink at l = 0.5 misses by -7% in a bin
       validated at l = 1.
     - Medium
     - The study sweeps l densely from 0 to above 10, bin edges included,
       seed 2 is checked at other l values, and empty bins are treated as
       outside the region.
     - ``olva prove study --dense`` sweeps a step and 40 ramps from 0.05 to
       20 Elmore delays with every bin edge
       (``prove::study::tests::dense_sweep_holds_every_edge_and_every_table_ramp``),
       empty bins are outside (``region::tests::twenty_points_are_judged_and_nineteen_are_not``),
       and the ``region_unseen`` row checks seed 2 at the 39 geometric
       midpoints of the sweep and at l = 50 and 200
       (``prove::unseen::tests::l_values_miss_every_value_of_the_sweep``).
   * - 4
     - No row compares h-gamma itself with transistor-level driver-plus-net
       runs, because the default mode sends such nets to the reference
       solver.
     - High
     - A driver-plus-net row is run with ``--model hgamma`` against the same
       ngspice results at 5% or 2 ps, with each miss listed by name. The
       default-mode row stays.
     - Not built, pending as ``olva:todo:case:hgamma-vs-ngspice`` and
       ``olva:todo:proof:driver-plus-net-hgamma``.

Review of the solver and study work
-----------------------------------

One reviewer read the plans of the reference solver and the h-gamma study
before they were filed. Findings 3 and 4 concern the solver and the others
the study, and both are built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every hand test of the bound was an overestimate, while every known
       h-gamma miss is an underestimate (the ``fork_li1`` near sink at
       -44%), so signed errors let the known misses through.
     - High
     - Errors are judged by magnitude and kept signed in the report, with
       mirrored tests and the two-section ladder as the hand value of the
       baselines.
     - The ladder's hand values (22.25 ps exact, 20.79 ps dominant pole,
       30.00 ps Elmore) are held by
       ``net_command::ladder_delays_match_a_second_calculation`` and
       ``transient::two_section_ladder_matches_hand_values`` and, through the
       study, ``prove_study::ladder_baselines_match_hand_values`` and
       ``prove_study::single_pole_baselines_match_hand_values``. The mirrored
       cases (10.6 ps and 9.4 ps against 10.0 ps, 5.01% both ways, the worst
       of +3% and -44% in both orders) are
       ``prove::study::tests::error_and_bound_at_hand_values`` and
       ``prove::study::tests::worst_of_plus_three_and_minus_forty_four_is_minus_forty_four``.
   * - 2
     - A met1 fork's far sink crosses at 2.02 ps, so the 2 ps floor passes
       Elmore's +32%, and the floor decides every metal point.
     - High
     - Each class prints its floor-only passes, holds cases where 5%
       governs, and runs Elmore and the dominant pole as a control that must
       miss somewhere in the class.
     - Every class of the study prints its floor-only passes with their
       worst relative error and the figures where 5% governs, holds the
       ``r5`` and ``c5`` copies and the nets behind each driver, and counts
       the misses of Elmore and the dominant pole, which the rows
       ``*_elmore_control`` and ``*_dominant_pole_control`` of ``signoff
       run`` hold at 1 or more (``prove::study::tests::controls_count_the_baselines_misses``).
   * - 3
     - The solver's 0.1 ps floor certifies nothing on fast nodes: a met1 near
       sink crosses 20% at 0.050 ps.
     - High
     - The ngspice check also runs on a copy of each net with every
       capacitance scaled by a power of two until its fastest pin crossing is
       above 100 ps, where 0.1% governs, and the bench prints how many
       crossings of the unscaled nets pass only by the floor.
     - The ``own_solver_scaled`` row of ``signoff run
       signoff/olva_1v8.toml`` (the ``solver`` bench's
       ``scaled_worst_share``), with ``floor_only`` and
       ``floor_only_worst_pct`` printed beside it, and
       ``prove::tests::bound_is_a_tenth_of_a_percent_or_a_tenth_of_a_picosecond``.
   * - 4
     - The backward-Euler start set an error floor of 3.4e-5 relative at the
       single-pole 50% crossing, at any tolerance.
     - Medium
     - The two backward-Euler steps are taken at a thousandth of the first
       step, a step is rejected and halved above the tolerance, and it is
       doubled only below an eighth of it. The speed repair later kept the
       start and took steps in ratios of the square root of 2 at a tolerance
       of 1e-9: a step above it shrinks by the notches that its estimate
       calls for, and a step grows only while its estimate times the cube of
       the growth stays below 0.9 of it.
     - ``transient::single_pole_matches_its_closed_form`` (the step and ramps
       of 0.2, 1 and 5 RC at 20%, 50% and 80%, all within 1e-6, the largest
       error 9.4e-8 at the first tolerance and 5.1e-7 since the repair),
       ``transient::single_pole_ramp_of_rc_matches_hand_values``
       and ``transient::net_above_the_dense_limit_takes_sparse_cholesky``
       (2,500 single poles of different RC within 1e-6).
   * - 5
     - Listed misses were matched by name only, so a listed sink worsening
       from -44% to -80% passed.
     - Medium
     - A listed error that grows by more than 0.5 points or changes sign
       fails, and so does a listed row whose sink now passes.
     - The rows ``hgamma_ramp``, ``hgamma_step_far`` and
       ``hgamma_step_near`` of ``signoff run``,
       ``prove::study::tests::listed_misses_are_held_by_value`` (0.4 points
       grown passes, 0.6 points fails, and so do the other sign, a figure not
       listed and a listed figure that passes) and
       ``prove_study::listed_rows_of_fork_li1_are_judged_by_value``.

Found while building the validated region and the default mode
---------------------------------------------------------------

Three more cases came out of the region's own runs and the seed-2 check.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The own solver refused the C-scaled copy of ``random_mesh_s2_031``
       with "backward error 3.385e-11". Early in the step its far nodes hold
       values near 1e-313, in the subnormal range, where one unit in the last
       place is more than 1e-12 of the value, so no solve could pass the
       componentwise check.
     - Medium
     - A row's scale is taken as no less than the smallest normal number
       over the machine epsilon. The limit of 1e-12 is unchanged for every
       row in the normal range.
     - ``moments::tests::subnormal_rows_are_held_to_the_precision_of_their_format``,
       which fails without the fix, and the ``region_unseen`` row, which
       times that copy.
   * - 2
     - Dense LU up to 2,000 unknowns made the own solver slower than
       ngspice on ``bus50`` and ``clock188`` (1.13 and 1.02 of its time),
       and the default mode sends such nets to the solver.
     - Medium
     - ``cargo bench --bench crossover`` measured sparse Cholesky faster
       from 50 nodes on lines and from 100 on trees and meshes, and the
       limit is now 50. The solver takes 0.24 of ngspice's time on the
       named nets.
     - ``make bench`` (the crossover table and the solver over ngspice), and
       ``transient::mesh_agrees_across_factorisations_and_with_its_moments``
       with the dense engine forced.
   * - 3
     - The region holds 25 of its 126 bins, all at l of 1 or more, because
       each bin is judged on its single worst point and the bins near
       k = 1 hold a few sinks with n from 0.80 to 0.94 that miss by up to
       21%. Under a step every case takes the exact route, and the default
       mode costs 381 times h-gamma per net on the study's nets.
     - Medium
     - None in the region, because its rule is the plan's and a rule that
       dropped the worst points would be chosen by the points that missed.
       The cost is the solver's, and it is measured rather than hidden.
     - ``cargo bench --bench hgamma`` prints the default mode over h-gamma
       per net and the share of nets on the exact route at four input
       slews, and the ``solver`` bench prints that share at every input of
       the shipped-mode class.

Found while building the 5 V library and the merged characterisation deck
-------------------------------------------------------------------------

Five more cases came out of the runs that chose the 5 V grid and of the
tests of the merged deck.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With the 5 V grid's centres as axes, every point failed with
       "high_at_end_0 find(AT): out of interval": the transient ended at
       t_stop itself (3.9266666666666670e-8 s), and ngspice's last time
       point fell short of the value found there. No value was written;
       the run failed whole.
     - Medium
     - The transient runs 0.1 ns past t_stop, and every value is still
       found at t_stop or before.
     - Every characterisation run (``make lib``), and the centre runs of
       the README's candidate table.
   * - 2
     - The 5 V grid with ten slews to 2.5 ns and ten loads missed 5% or
       2 ps at the centre of one grid cell: ``cell_fall`` at 3.3 V, 2.2 ns
       and 7.5 fF, 13.4 ps in the table against 15.5 ps in ngspice (share
       1.03). At slow inputs and light loads the output starts to fall
       before the input's 50% crossing, and the delay bends most there.
     - High
     - A load point at 7.5 fF; the worst centre of the shipped grid is 0.78
       of the bound.
     - The sign-off arcs check between points on ``olva_5v0``, which judges
       one centre for each arc; every centre was judged in the separate run
       that the README's Characterisation section names.
   * - 3
     - Sharing one run with the table points moved the pin capacitance of
       ``olva_inv_svt`` at ``tt_025C_1v80`` from 3.78151 fF to 3.78096 fF
       (0.015%), because the shared transient takes other time steps.
     - Low
     - None: the bound of the merge is 0.1%, and the committed libraries
       and the two-section ladder of the tests take the new value.
     - ``second_simulation::merged_run_matches_separate_runs``.
   * - 4
     - The first cell written to make the transient abort also failed its
       operating point, because the leakage instance with A high had its
       input above the source's threshold there, so the test of an aborted
       transient saw a failed operating point.
     - Low
     - The planted source now turns on by time, after 0.2 ns, and the test
       requires that no line names the operating point.
     - ``char_command::aborted_transient_names_the_deck``.
   * - 5
     - With the 5 V slew axis starting at 0.01 ns, the sign-off arcs check
       could not simulate ``olva_inv_5v``: one of its decks at 5 V ran for
       more than six minutes, and one at 3.3 V stopped with "Timestep too
       small" at the pull-down's body node, where a fast falling input
       pulls the output 0.46 V below ground. Decks built like the
       sign-off's left 10 of 32 points at 0.01 and 0.02 ns unfinished after
       90 s; the one tried further finished with trapezoidal integration or
       with ngspice's default ``chgtol`` or ``trtol``, which the
       configuration cannot set, since its options come before the
       sign-off's own.
     - High
     - The slew axis starts at 0.03 ns, just under the fastest edge that
       the cell gives into one input of its own kind (32 ps); all 84 points
       from 0.03 to 0.07 ns and 1 to 7.5 fF finished. The sign-off command
       is not changed, and no pending row stands, because no item of the
       shipped grid fails.
     - ``signoff run signoff/olva_5v0.toml`` in CI, and the separate run
       that the README's Characterisation section names.

Found by a new user's trial of ``olva net``
-------------------------------------------

``olva net`` was run as a new user would run it, on the committed cases and
on OpenROAD's SPEF of a small routed design (504 nets, sky130_fd_sc_hd cells,
output ports without ``*L``), with about 45 bad inputs. Nothing panicked, and
every refusal named its file and line. These are the cases where it fell
short of what a timing engineer expects.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - OpenROAD writes ``PIN_CAP NONE`` and no ``*L``, so the 18 of 504
       nets that reach an output port were refused, and the run exited
       with status 2 although 486 nets were timed.
     - High
     - ``--port-load CAP`` for every port without ``*L`` and
       ``--port-load PORT=CAP`` for one, as ``set_load`` in OpenSTA. The
       refusal without either names the option.
     - ``net_command::a_routed_design_is_timed_with_port_loads`` on the
       committed ``tests/fixtures/gcd_sky130hd/6_final.spef``, and
       ``net_command::port_load_gives_the_single_pole_its_hand_delay``.
   * - 2
     - Messages named internal node numbers ("moment m2 at node 1 is inf",
       "resistor 21 (node 25 to node 24) closes a loop").
     - Medium
     - The network carries the SPEF's node names and ``*RES`` ids, and
       every message of the moment engines and the own solver uses them.
     - ``moments::path_tracing_names_the_spef_nodes_and_resistor_of_a_loop``
       and its two neighbours, ``transient::crossing_errors_name_the_spef_node``,
       ``net_command::a_refused_mesh_names_its_spef_nodes``.
   * - 3
     - A ``*D_NET`` given twice was timed twice with exit status 0, and a
       ``*D_NET`` total far from its ``*CAP`` entries passed unnoticed.
     - Medium
     - The second net of a name is refused, naming both lines. A total
       more than 1% from the sum of the ``*CAP`` entries, coupling
       capacitors included, is warned of with both values.
     - ``net_command::a_net_given_twice_is_refused_and_a_wrong_total_warned``
       and the unit tests of ``src/spef.rs``.
   * - 4
     - ``--slew`` refused ``5e-11s``, ``1e3ps`` and ``50 ps``, called ``50``
       "not a unit of s", and answered ``-50ps`` with clap's hint to use
       ``--``.
     - Medium
     - One reader of values with units for ``--slew`` and ``--port-load``,
       which takes exponents and a space and refuses a bare number for its
       missing unit and a negative value as negative.
     - ``net_command::slew_takes_exponents_spaces_and_refuses_what_is_no_slew``,
       ``net_command::port_load_values_are_checked``, the unit tests of
       ``src/units.rs``.
   * - 5
     - A missing or empty file gave "1 nets refused", an empty route line
       and ``file:0:``, and left a report with only its header.
     - Low
     - A run that times no net says so in one line with the reason and
       leaves no report. A file that cannot be read is counted apart from
       refused nets and named without a line.
     - ``net_command::a_run_that_times_nothing_says_so_in_one_line``.
   * - 6
     - On the routed design the driver row was not first in each net, long
       escaped names broke the columns, and there was no way to time one
       net.
     - Low
     - The driver row comes first, the text table is held until the run
       ends and every column is as wide as its longest entry,
       ``--format csv`` streams the table, and ``--net NAME`` selects nets.
     - ``net_command::the_pin_table_puts_the_driver_first_and_aligns_long_names``,
       ``net_command::net_times_only_the_named_nets``.
   * - 7
     - ``build.rs`` printed its table figures as cargo warnings
       (``worst check 5.982e23``), which looks like a failure.
     - Low
     - The build prints nothing and stores its figures, and ``olva tables``
       prints them with a line on what the worst check means.
     - ``net_command::tables_prints_the_build_figures_and_the_build_prints_nothing``
       and the unit tests of ``src/tables.rs``.
   * - 8
     - ``olva cases check nosuchcase`` reported "1 fault found against the
       technology LEF"; with a wrong ``PDK_ROOT``, ``olva net`` named
       ``sky130.lib.spice``, which it does not read; a Liberty's run line
       left out ``--corner`` and ``--cell``.
     - Low
     - An unknown case is named before any check. ``olva net`` looks only
       for the Liberty header and says what it gives. The run line names
       the selection.
     - ``net_command::cases_check_names_an_unknown_case``,
       ``net_command::a_wrong_pdk_root_names_the_liberty_header``,
       ``char_command::the_run_line_names_the_selected_corner_and_cell``.
   * - 9
     - The README had no quick start, and its example output had drifted
       from what the command prints (43.615 ps against 43.613 ps of Elmore
       at ``fork_li1`` ``s1:A``).
     - Low
     - A quick start with the first build's time and one command, and every
       ``$`` example of the README run by a test.
     - ``readme::every_command_example_prints_what_the_readme_shows``.

Review of the default mode and the driver model
-----------------------------------------------

One reviewer read the plan of the driver model before it was filed. The
first finding came from a run made while the plan was written. Findings 1 to
3 are met by the fit and the model file, and finding 4 as far as the shielded
case of the second review reaches it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A transistor's late half (50% to 80% of the swing) is faster than its
       early half at slow inputs (olva_inv_svt at 1.8 V, 0.3 ns input:
       0.81 of it at 0.5 fF), and the exact fit of three crossings through
       one resistor has no solution there.
     - High
     - Where the ratio is below 1, Rd is 0 and the ramp matches the 50%
       crossing and the slew. The plan's claim that the two rules meet at
       ratio 1 does not hold, see below.
     - ``driver::tests::shape_steps_at_ratio_one``,
       ``driver::tests::fit_reproduces_crossings_above_ratio_one``,
       ``driver::tests::fit_below_ratio_one_is_a_bare_ramp``
       and, on the committed files, the share of points with Rd = 0 that
       ``driver_model::every_model_file_has_every_cell_of_its_liberty``
       prints (13% to 73% of a cell and edge).
   * - 2
     - The load axis ended at 80 fF, below ``bus50``, ``grid_m1m2`` and
       ``line_met1``, so every driver would have refused them.
     - High
     - The load axis of ``olva_1v8`` runs to 0.64 pF, each cell's
       ``max_capacitance`` is its last point, and a net above it is refused
       as a max-capacitance violation naming the cell, the load and the
       limit.
     - ``driver_model::every_case_but_clock188_fits_under_the_load_axis``,
       which also refuses ``clock188`` by ``olva net --driver``, and the
       sign-off arcs check on the new points.
   * - 3
     - A negative t0 failed the characterisation, though it is the normal
       case at fast inputs and heavy loads.
     - High
     - t0 is signed. Only values that are not finite, tr <= 0 and Rd < 0
       fail, and each names its point.
     - ``driver_model::a_fast_input_into_80_ff_starts_the_ramp_early``
       (olva_inv_svt at 1.8 V, 0.01 ns, 80 fF, falling),
       ``driver::tests::negative_t0_is_fitted_back`` and
       ``char::tests::missing_or_garbled_crossing_names_its_point``.
   * - 4
     - The single ramp at the charge-matched load missed on ``fork_li1``
       (driver pin slew +79%, far sink +7.9% at 0.01 ns, -7.3% at 0.3 ns),
       and the planned test of the shielded case checked only the pin's
       arrival.
     - High
     - The shielded case now holds the pin's and the far node's arrival
       and slew against the transistor in ngspice, and its miss (far slew
       +6.0%) is listed by value. The net playback and the choice of source
       are not built.
     - ``driver_model::the_shielded_case_holds_against_the_transistor_in_ngspice``;
       the rest pending as ``olva:todo:driver-playback`` and
       ``olva:todo:proof:driver-playback``.
   * - 5
     - Linear sink loads cost 10% of slew on resistive nets.
     - High
     - Not built. The receiver capacitances and the current-source stage
       route are later parts of the plan.
     - None yet.

Found while building the driver model
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A single pole's late-half ratio is not monotonic in Rd C / tr. It
       falls from 1 to 0.93 at 0.233, comes back to 1 at 0.357 and then
       rises to 1.9495. A ratio just above 1 therefore gives Rd C / tr of
       0.357, not 0, and t0, tr and Rd step where a table's ratio passes 1
       (in ``olva_1v8`` at 1.8 V, olva_inv_svt rising at 0.3 ns, t0 goes
       from +77 ps at 40 fF to +7 ps at 80 fF). Each point still matches
       its own delay and slew.
     - Medium
     - None in the fit, because no rule that matches all three crossings
       is continuous at ratio 1. The lookup between two points on either
       side of the step is judged by the lumped playback (see Found while
       building the driver playback, row 1).
     - ``driver::tests::shape_steps_at_ratio_one`` holds the step, and the
       ``driver_lumped_*`` rows of ``signoff run`` hold the lookup.
   * - 2
     - At 0.64 pF the kit's inv_1 at 1.2 V had reached 1.053 V of 1.2 V
       after a settle of 32 ns, and the settle check refused it.
     - Medium
     - Heavy loads settle in decks of their own, 32 ns for 0.16 and
       0.32 pF and 64 ns for 0.64 pF, and a deck's points never exceed
       256 device-points (the split could exceed it before, when the points
       did not divide evenly).
     - ``char::tests::decks_split_by_settle_and_just_past_the_run_limit``,
       ``char::tests::heavy_points_settle_longer`` and the settle check of
       every run.
   * - 3
     - The driver model file gives its axes in ns and pF, and 0.01 ns read
       back as 1.0000000000000001e-11 s, so a slew of exactly 10 ps fell
       outside the grid.
     - Medium
     - A value within 1e-9 of an end point is taken as that point. A value
       further out is still refused.
     - ``driver::tests::lookup_interpolates_the_crossings_inside_the_grid`` and
       ``driver_model::a_slew_outside_the_grid_refuses_the_net`` (9.99 ps
       refused, 10 ps timed).
   * - 4
     - The Liberty writer's number format prints a value that is not finite
       as 0, so a NaN reaching a table would have been written silently as
       a zero delay. The characterisation refuses such values when it reads
       the logs, so no library was affected.
     - Low
     - The writer refuses a table, pin capacitance or leakage that is not
       finite, naming the cell and the table, and the driver model's writer
       does the same.
     - ``liberty::tests::values_that_are_not_finite_are_refused`` and
       ``driver::tests::write_refuses_a_value_that_is_not_a_number``.
   * - 5
     - The charge of a net's pi model (O'Brien and Savarino, from the first
       three moments of the admittance seen from the driver pin) is far from
       the net's own at the driver pin's 50% crossing on resistive nets. On
       ``fork_li1`` (olva_inv_svt at 1.8 V, falling output, 0.01 ns input)
       the charge match settled at 7.39 fF on the pi model and at 3.38 fF
       on the net itself.
     - High
     - The charge of each round is the net's own, from the own solver, as
       the plan says. The pi model's closed form is kept as a second
       calculation on the shielded case, whose net is a pi. Each round
       costs one transient of the net, which the bench does not time yet.
     - ``driver_model::the_matched_load_of_the_shielded_case_agrees_with_its_closed_form``
       (8.66 fF in 4 rounds by both, and the two figures of ``fork_li1``).

Found while building the driver playback
----------------------------------------

The figures below are from the run of 2026-12-20 that wrote the
``olva:miss:driver/`` rows of ``signoff/pending``: ``olva prove driver`` with
the changes of this section, for each cell and corner of ``olva_1v8``, with
signoff's model header and two ngspice workers each (``make playback`` runs
the same benches on the kit's model library, whose ``tt`` section includes
the same model files).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The lookup interpolated t0, tr and Rd bilinearly. Between a grid
       point whose Rd is 0 and one whose Rd is not, the mixed source was
       neither, and its slew on a lumped load fell 12.6% short of the
       transistor's (olva_inv_svt at 1.8 V, rising output, 0.79 ns and
       113 fF); 18 of 280 figures of that cell missed 5% or 2 ps.
     - High
     - The lookup interpolates the three crossings of the four grid points
       around it, as a Liberty table is interpolated, and fits the source
       to them at the load. The lumped playback's worst share over every
       cell and corner is then 0.85 at most.
     - The ``driver_lumped_*`` rows of ``signoff run``, and
       ``driver::tests::lookup_interpolates_the_crossings_inside_the_grid``.
   * - 2
     - Between grid points whose Rd is 0, the interpolated crossings of two
       bare ramps have a late-half ratio of exactly 1, and the fit took the
       rising branch, giving Rd C / tr of 0.357 instead of a bare ramp.
     - Medium
     - A ratio within 1e-9 of 1 is taken as a bare ramp's.
     - ``driver::tests::lookup_of_bare_ramps_gives_the_weighted_corners_t0_by_hand``.
   * - 3
     - The charge match did not settle in 20 rounds on some nets. Its map
       ran within 0.13 fF of the identity from 19.5 to 22.8 fF on
       ``random_tree_s2_030`` (kit inv_2 at 1.8 V, rising output, 0.3 ns
       input), so plain rounds crept by 0.1% a round, and where the fit
       steps the rounds could hunt about the fixed point.
     - High
     - The search steps towards the map, further each round that it stays
       on one side, and once it has loads on both sides it takes their
       false position (Illinois); it is done when the load moves by less
       than 0.1% or the two sides are within 0.1%.
     - ``driver::tests::the_search_brackets_the_fixed_point_and_takes_the_secant``,
       and the net playback, which refused no stage.
   * - 4
     - ngspice stopped with its time step too small in decks of 48
       instances, at a source's corner, where two instances' PWL corners
       fell 1e-20 s apart (olva_inv_svt and the kit's inv_1 at 1.2 V,
       lumped loads).
     - Medium
     - Every time in a deck is rounded to a 0.1 ps grid, and ngspice merges
       breakpoints closer than 0.005 ps (``minbreak``).
     - The ``driver_lumped_*`` runs of every cell and corner.
   * - 5
     - The two-slope source, the richer of the two candidates, was worse
       than the single ramp at every cell and corner: on olva_inv_svt at
       1.8 V its worst error on the named families and the seed-1 nets was
       22.9 times the bound against 18.9, with 866 misses against 405.
     - Medium
     - The single ramp ships, and both are played back side by side in
       every run of the net playback. ``doc/driver.md`` gives both.
     - ``shipped_is_better`` in each bench's output, and ``doc/driver.md``.
   * - 6
     - Finding 4 of the review of the default mode and the driver model,
       ``fork_li1`` driven by olva_inv_svt at 1.8 V, falling output, model
       and transistor both in ngspice with transistor load cells: at 0.01 ns
       the driver pin's slew is 80.5% long and the far sink's (s2:A) arrival
       7.9% late and its slew 11.1% long; at 0.3 ns the far sink's arrival
       is 6.9% early and the pin's 10.4% early.
     - High
     - None in the source: no ramp behind one resistance follows the pin's
       long tail on li1. Each miss stands in ``signoff/pending`` with its
       error, so the default mode's answer for such stages can be decided
       from the figures.
     - The net playback's rows
       ``olva:miss:driver/olva_inv_svt/tt_025C_1v80/fork_li1/*/0.01ns/fall``
       and ``.../0.3ns/fall``.
   * - 7
     - The net playback costs more than CI has. With two workers for each
       cell and corner, four at a time on eight cores, olva_inv_svt at 1.8 V
       took 158 s (90 s of ngspice, the rest in the own solver's charge
       match of 450 stages and two candidates), and the 12 cells and corners
       took 2,139 s together, about 36 minutes on two cores, against the
       8 minutes that the plan gives the driver benches.
     - High
     - None yet. The lumped playback runs in CI, the net playback runs by
       ``make playback``, and ``signoff/pending`` holds the net class open
       with this figure. The own solver's charge is now summed once over
       the whole net (1.35 times faster on ``bus50``), and each instance
       plays one slew, both edges, so that a run's time step suits all its
       instances.
     - ``olva:todo:proof:driver-playback-nets``.

Found by a review of the code, with the solver's speed repair
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``src/region.rs`` and the generated ``src/validity.rs`` imported each
       other, because the generated table took its ``Bin`` type from the
       module that reads it.
     - Low
     - The generated file declares its own row type and imports nothing, and
       the region module reads it.
     - ``prove::region::tests::the_committed_table_is_what_the_generator_writes``
       and
       ``prove::region::tests::generated_rows_read_back_as_the_bins_they_came_from``.
   * - 2
     - This document opened by saying that the plan was reviewed once,
       before any design work, while its tables held the findings of four
       reviews.
     - Low
     - The opening names each review, what it read and when, with its rows.
     - This document.
   * - 3
     - The README's ``fork_li1`` example had gone stale when the committed
       Liberty was renewed (21.206 ps in the README against 21.205 ps
       printed at the near sink).
     - Low
     - The example is renewed from the command's output, and a test runs
       every command example of the README and compares its output with the
       block.
     - ``readme::every_command_example_prints_what_the_readme_shows`` and
       ``readme::a_changed_digit_in_an_example_output_fails_naming_its_example``.

Found by direct runs past the 1.8 V slew axis
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inputs slower than the 0.9 ns axis, given by the library's own cells
       within 0.64 pF, were extrapolated up to 530 times 5% or 2 ps.
     - High
     - Axes to 7 and 24 ns, per cell; input ``max_transition``.
     - ``slew_range`` and ``driver_lumped_*`` rows.

Found by a whole-path run with OpenSTA
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pending row called whole paths unbuilt, while the Liberty with
       the SPEF, all shipped, missed 10% on ``fork_li1``.
     - Low
     - The row states the misses.
     - ``olva:todo:proof:whole-paths``, and the run it names.
