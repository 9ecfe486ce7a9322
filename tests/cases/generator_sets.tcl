# Generator regression sets

# List each set's generator call. A set with a ring entry draws that call as
# NAME_core and puts a guard ring around it at the gap given in um, or
# without a gap at the least gap that around takes, which least holds. Ports
# under joined are one net through the substrate, so the netlist may keep
# either name for it.

# Clamps: two that put G on the body ring, three that broke LU.2, the
# least and most sets, two between, and the widest stripes at the least
# gate length, whose metal1 straps are wider than 3 um and 0.3 um apart
set clamp_sets {
    clamp_ring2 {cell {clamp_nfet -fingers 4 -width 5 -length 1 -ring_width 2}}
    clamp_rows2 {cell {clamp_nfet -fingers 12 -blocks 1 -rows 2 -width 9.455 -length 8.88 -ring_width 3.755}}
    clamp_lu_26 {cell {clamp_nfet -fingers 20 -length 10 -stripe 4 -width 26 -ring_width 5}}
    clamp_lu_24 {cell {clamp_nfet -fingers 20 -length 10 -stripe 4 -width 24 -ring_width 5}}
    clamp_lu_thin {cell {clamp_nfet -fingers 20 -length 10 -stripe 4 -width 26 -ring_width 0.9}}
    clamp_least {cell {clamp_nfet -fingers 2 -blocks 1 -rows 1 -width 1 -length 0.5 -stripe 0.41
        -drain_contacts 1 -source_contacts 1 -ring_width 0.41 -body_pitch 0.34 -bus_width 0.5}}
    clamp_most {cell {clamp_nfet -fingers 8 -blocks 2 -rows 2 -width 26 -length 10 -stripe 4
        -drain_contacts 76 -source_contacts 76 -ring_width 5 -body_pitch 20 -bus_width 50}}
    clamp_mid_a {cell {clamp_nfet -fingers 6 -blocks 3 -rows 2 -width 7.25 -length 0.75 -stripe 0.62
        -drain_contacts 12 -source_contacts 9 -ring_width 0.85 -body_pitch 0.51 -bus_width 3.5}}
    clamp_mid_b {cell {clamp_nfet -fingers 10 -blocks 2 -rows 3 -width 13.5 -length 2.5 -stripe 1.2
        -ring_width 1.6 -body_pitch 1.1 -bus_width 6}}
    clamp_wide_strap {cell {clamp_nfet -fingers 4 -blocks 2 -width 5 -length 0.5 -stripe 4 -ring_width 5}}
}

# Diode arrays: the least and most sets, two between, the ring pitch and
# finger contact counts of the small samples, the least finger and ring
# widths past 3 um and the widest of both at the least spacing, where metal1
# needs 0.28 um (met1.3b), and nearly full contact columns on long fingers
set diode_sets {
    pw2nd_least {cell {diode_pw2nd_array -fingers 1 -width 0.5 -length 1 -spacing 0.27
        -finger_contacts 1 -ring_width 0.41 -ring_pitch 0.34 -bus_width 0.5}}
    pw2nd_most {cell {diode_pw2nd_array -fingers 20 -width 10 -length 100 -spacing 2
        -finger_contacts 294 -ring_width 5 -ring_pitch 20 -bus_width 50}}
    pw2nd_mid_a {cell {diode_pw2nd_array -fingers 7 -width 2.35 -length 18.5 -spacing 0.45
        -finger_contacts 20 -ring_width 0.93 -ring_pitch 0.72 -bus_width 3.25}}
    pw2nd_mid_b {cell {diode_pw2nd_array -fingers 3 -width 6.2 -length 47 -spacing 1.15
        -ring_width 2.6 -ring_pitch 1.9 -bus_width 12}}
    pw2nd_pitch {cell {diode_pw2nd_array -fingers 2 -width 1 -length 5 -ring_pitch 0.68}}

    pd2nw_least {cell {diode_pd2nw_array -fingers 1 -width 0.5 -length 1 -spacing 0.27
        -finger_contacts 1 -ring_width 0.41 -ring_pitch 0.34 -bus_width 0.5}}
    pd2nw_most {cell {diode_pd2nw_array -fingers 20 -width 10 -length 100 -spacing 2
        -finger_contacts 294 -ring_width 5 -ring_pitch 20 -bus_width 50}}
    pd2nw_mid_a {cell {diode_pd2nw_array -fingers 5 -width 0.85 -length 30 -spacing 0.6
        -finger_contacts 40 -ring_width 0.75 -ring_pitch 0.5 -bus_width 4}}
    pd2nw_mid_b {cell {diode_pd2nw_array -fingers 12 -width 4.4 -length 9.5 -spacing 0.33
        -ring_width 1.25 -ring_pitch 3.3 -bus_width 1.5}}
    pd2nw_pitch {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5 -ring_pitch 0.68}}
    pd2nw_contacts {cell {diode_pd2nw_array -fingers 2 -width 1 -length 5 -finger_contacts 6}}

    pw2nd_wide_finger {cell {diode_pw2nd_array -fingers 1 -width 3.005 -length 5}}
    pw2nd_wide_ring {cell {diode_pw2nd_array -fingers 2 -width 1 -length 5 -ring_width 3.005}}
    pw2nd_wide_short {cell {diode_pw2nd_array -fingers 2 -width 10 -length 3.005 -spacing 0.275}}
    pd2nw_wide_finger {cell {diode_pd2nw_array -fingers 1 -width 3.005 -length 5}}
    pd2nw_wide_ring {cell {diode_pd2nw_array -fingers 2 -width 0.5 -length 1 -ring_width 3.005
        -finger_contacts 1}}
    pw2nd_wide_most {cell {diode_pw2nd_array -fingers 3 -width 10 -length 100 -ring_width 5 -bus_width 50}}
    pd2nw_partial {cell {diode_pd2nw_array -fingers 15 -width 8.56 -length 98.63 -finger_contacts 283}}
}

# Guard rings: the pad ring at its own pitch, a thick p+ ring around a
# clamp, the least and most rings, three between, and a p+/n-well array in
# a thin and a thick n+ ring at the least gap
set ring_sets {
    ring_pad {
        cell {clamp_nfet -fingers 4 -blocks 2 -width 5 -length 1}
        ring {-type n -oxide thick -width 0.8 -pitch 0.5} gap 1
    }
    ring_pt_clamp {
        cell {clamp_nfet -fingers 2 -width 2 -length 0.5}
        ring {-type p -oxide thick} gap 1 joined {B SUB}
    }
    ring_p_least {
        cell {diode_pd2nw_array -fingers 1 -width 1 -length 3}
        ring {-type p -oxide thin -width 0.29 -pitch 0.34} gap 0.5
    }
    ring_n_least {
        cell {diode_pw2nd_array -fingers 1 -width 1 -length 3}
        ring {-type n -oxide thin -width 0.29 -pitch 0.34} gap 0.5
    }
    ring_pt_most {
        cell {diode_pd2nw_array -fingers 1 -width 1 -length 3}
        ring {-type p -oxide thick -width 20 -pitch 20} gap 170
    }
    ring_nt_most {
        cell {diode_pw2nd_array -fingers 1 -width 1 -length 3}
        ring {-type n -oxide thick -width 20 -pitch 20} gap 170
    }
    ring_n_mid {
        cell {diode_pw2nd_array -fingers 3 -width 1.5 -length 8}
        ring {-type n -oxide thin -width 1.35 -pitch 0.85} gap 2.25
    }
    ring_p_mid {
        cell {diode_pd2nw_array -fingers 2 -width 2 -length 6}
        ring {-type p -oxide thin -width 2.2 -pitch 1.45} gap 0.75
    }
    ring_nt_mid {
        cell {clamp_nfet -fingers 2 -width 3 -length 0.6}
        ring {-type n -oxide thick -width 3.6 -pitch 2.05} gap 4.5
    }
    ring_n_pd2nw {
        cell {diode_pd2nw_array -fingers 2 -width 1 -length 5}
        ring {-type n} least 0.84
    }
    ring_nt_pd2nw {
        cell {diode_pd2nw_array -fingers 2 -width 1 -length 5}
        ring {-type n -oxide thick} least 1.65
    }
}

# MOS arrays of each type: the least and most sets, two between, and the
# widest stripes at the least gate length. The most sets meet the width
# limit that the ring's contact rows set, and mos_p_mid_b the one that its
# side columns set. The last set puts a pfet's well inside a p+ ring.
set mos_sets {
    mos_n_least {cell {mos_array -type n -fingers 2 -width 0.42 -length 0.5 -stripe 0.41
        -drain_contacts 1 -source_contacts 1 -ring_width 0.41 -ring_pitch 0.34 -bus_width 0.5}}
    mos_n_most {cell {mos_array -type n -fingers 64 -width 26.39 -length 1.5 -stripe 4
        -drain_contacts 77 -source_contacts 77 -ring_width 5 -ring_pitch 20 -bus_width 50}}
    mos_n_mid_a {cell {mos_array -type n -fingers 4 -width 50 -length 1 -stripe 0.8
        -drain_contacts 100 -source_contacts 40 -ring_width 0.85 -ring_pitch 0.51 -bus_width 3.5}}
    mos_n_mid_b {cell {mos_array -type n -fingers 10 -width 7.25 -length 20 -stripe 1.2
        -ring_width 1.6 -ring_pitch 1.1 -bus_width 6}}
    mos_n_wide_strap {cell {mos_array -type n -fingers 4 -width 5 -length 0.5 -stripe 4 -ring_width 5}}

    mos_p_least {cell {mos_array -type p -fingers 2 -width 0.42 -length 0.5 -stripe 0.41
        -drain_contacts 1 -source_contacts 1 -ring_width 0.41 -ring_pitch 0.34 -bus_width 0.5}}
    mos_p_most {cell {mos_array -type p -fingers 64 -width 26.39 -length 1.5 -stripe 4
        -drain_contacts 77 -source_contacts 77 -ring_width 5 -ring_pitch 20 -bus_width 50}}
    mos_p_mid_a {cell {mos_array -type p -fingers 6 -width 13.5 -length 2.5 -stripe 0.62
        -drain_contacts 12 -source_contacts 9 -ring_width 2.6 -ring_pitch 0.72 -bus_width 12}}
    mos_p_mid_b {cell {mos_array -type p -fingers 2 -width 50 -length 13.08 -stripe 0.41
        -ring_width 0.41 -ring_pitch 1.9 -bus_width 1.5}}
    mos_p_wide_strap {cell {mos_array -type p -fingers 4 -width 5 -length 0.5 -stripe 4 -ring_width 5}}

    ring_pt_pmos {
        cell {mos_array -type p -fingers 4 -width 3 -length 0.5}
        ring {-type p -oxide thick} gap 1
    }
}

set generator_sets [concat $clamp_sets $diode_sets $ring_sets $mos_sets]
