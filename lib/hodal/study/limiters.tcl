# Limiter candidates of the steady-state study, each on the reset order rsto8: name, what, edits, probes.
set order [lindex [source [file join [file dirname [info script]] reset.tcl]] 0 2]
list \
    [list plain60 "plain boost, CB 6.0 um side, reset order rsto8" \
        [concat $order {CB w 6.00 CB l 6.00}] {}] \
    [list clamp60 "CB 6.0 um, clamp MCLR 16 x 1/0.35 from VDDB to AVDD with its gate on a reference VRB at 0.90 V, reset order rsto8" \
        [concat $order {CB w 6.00 CB l 6.00 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 16 study reference 0.90}] {}] \
    [list rail70 "CB 7.0 um, MSW, MSWN and the BST inverter's pMOS on a regulated rail VDDR = min(AVDD, 0.90 V), reset order rsto8" \
        [concat $order {CB w 7.00 CB l 7.00 study railbst 0.90}] {}] \
    [list rail80 "as rail70 with CB 8.0 um" \
        [concat $order {CB w 8.00 CB l 8.00 study railbst 0.90}] {}]
