# Least gaps of guard rings around generator cells

# Each case names the cell, the ring and the least gap in um that Magic's
# full DRC passes, with the rule that fires 0.005 um closer. A least gap of
# 0 has no rule, because around takes no gap below 0. Magic never sees the
# hvi of the GDS, so a case whose rule is hvi.2a is judged by KLayout's deck
# on the GDS instead.
set ring_gap_cases {
    pd2nw_n        {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5} ring {-type n} least 0.84 rule nwell.2a}
    pd2nw_nt       {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5} ring {-type n -oxide thick} least 1.65 rule nwell.8}
    pd2nw_n_narrow {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5} ring {-type n -width 0.29} least 0.96 rule nwell.2a}
    pd2nw_n_wide   {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5} ring {-type n -width 0.6} least 0.77 rule nwell.2a}
    pd2nw_far_n    {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5 -ring_width 1} ring {-type n} least 0.38 rule diff/tap.11}
    pd2nw_far_nt   {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5 -ring_width 1} ring {-type n -oxide thick} least 1.06 rule nwell.8}
    pd2nw_p        {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5} ring {-type p} least 0.27 rule diff/tap.3}
    pd2nw_pt       {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5} ring {-type p -oxide thick} least 0.27 rule diff/tap.3}
    pw2nd_n        {cell {diode_pw2nd_array -fingers 1 -width 1 -length 3} ring {-type n} least 0.38 rule diff/tap.11}
    pw2nd_nt       {cell {diode_pw2nd_array -fingers 1 -width 1 -length 3} ring {-type n -oxide thick} least 0.76 rule diff/tap.20}
    pw2nd_p        {cell {diode_pw2nd_array -fingers 1 -width 1 -length 3} ring {-type p} least 0.27 rule diff/tap.3}
    pw2nd_pt       {cell {diode_pw2nd_array -fingers 1 -width 1 -length 3} ring {-type p -oxide thick} least 0.27 rule diff/tap.3}
    pw2nd_pt_3000  {cell {diode_pw2nd_array -fingers 1 -width 1 -length 3} ring {-type p -oxide thick -width 3} least 0.27 rule diff/tap.3}
    pw2nd_pt_3005  {cell {diode_pw2nd_array -fingers 1 -width 1 -length 3} ring {-type p -oxide thick -width 3.005} least 0.28 rule met1.3b}
    clamp_n        {cell {clamp_nfet -fingers 4 -width 5 -length 1} ring {-type n} least 0}
    clamp_nt       {cell {clamp_nfet -fingers 4 -width 5 -length 1} ring {-type n -oxide thick} least 0}
    clamp_p        {cell {clamp_nfet -fingers 4 -width 5 -length 1} ring {-type p} least 0}
    clamp_pt       {cell {clamp_nfet -fingers 4 -width 5 -length 1} ring {-type p -oxide thick} least 0}
    clamp_bus_n    {cell {clamp_nfet -fingers 2 -width 1 -length 0.5 -bus_width 0.5} ring {-type n} least 0.275 rule hvi.5}
    mos_p_n        {cell {mos_array -type p -fingers 2 -width 2 -length 0.5} ring {-type n} least 2.25 rule nwell.8}
    mos_p_nt       {cell {mos_array -type p -fingers 2 -width 2 -length 0.5} ring {-type n -oxide thick} least 2.33 rule nwell.8}
    mos_p_p        {cell {mos_array -type p -fingers 2 -width 2 -length 0.5} ring {-type p} least 0.43 rule diff/tap.20}
    mos_p_pt       {cell {mos_array -type p -fingers 2 -width 2 -length 0.5} ring {-type p -oxide thick} least 0.915 rule hvi.2a}
    mos_n_n        {cell {mos_array -type n -fingers 2 -width 1 -length 0.5} ring {-type n} least 1.075 rule hvi.5}
    mos_n_nt       {cell {mos_array -type n -fingers 2 -width 1 -length 0.5} ring {-type n -oxide thick} least 1.245 rule hvi.2a}
    mos_n_p        {cell {mos_array -type n -fingers 2 -width 1 -length 0.5} ring {-type p} least 0.27 rule diff/tap.3}
    mos_n_pt       {cell {mos_array -type n -fingers 2 -width 1 -length 0.5} ring {-type p -oxide thick} least 1.13 rule hvi.2a}
}
