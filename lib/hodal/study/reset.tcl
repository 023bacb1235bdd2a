# Reset-order variants of the steady-state study: name, what it is, edits on design/tbstal.sizes, probes.
set reset_order {
    MBFP model pfet_01v8_lvt MBFP w 1.00 MBFP l 0.35 MBFP m 16
    MBFN model nfet_01v8_lvt MBFN w 1.00 MBFN l 0.15 MBFN m 2
    MBD  model nfet_01v8_lvt MBD  w 1.00 MBD  l 0.15 MBD  m 12
    MSFP model pfet_01v8_lvt MSFP w 1.00 MSFP l 0.35 MSFP m 6
    MSFN model nfet_01v8_lvt MSFN w 1.00 MSFN l 0.15 MSFN m 1
    MSGD model nfet_01v8_lvt MSGD w 1.00 MSGD l 0.15 MSGD m 3
    MSGU model nfet_01v8_lvt MSGU w 1.00 MSGU l 0.15 MSGU m 4
}
list \
    [list rsto8 "reset order from CK: MBFP 16, MBFN 2 gate the BST pull-down MBD 12; MSFP 6, MSFN 1 gate the SWG pull-down MSGD 3; MSGU 4 lifts SWG on CK; MSW 8, MSGP 4" \
        [concat $reset_order {MSW m 8 MSGP m 4}] {}] \
    [list rsto10 "as rsto8 with MSW 10, MSGP 5" \
        [concat $reset_order {MSW m 10 MSGP m 5}] {}]
