# TB-STAL slice topology: the leaves, their ports and devices, and the slice.

namespace eval ::hodal::topo::tbstal {
    # leaf -> {ports {...} devices {{NAME d g s b} ...}}; a MIM is {NAME top bottom}.
    variable leaves {
        inpair {
            ports {AON AOP INP INN TAIL VCALP VCALN AVDD}
            devices {
                {M1 AON INP TAIL VCALP}
                {M2 AOP INN TAIL VCALN}
            }
            about "input pair, each device on its own p-well island (body = calibration node) in one deep n-well; AVDD ties the n-well ring"
        }
        tail {
            ports {TAIL CK AVSS}
            devices {
                {MT TAIL CK AVSS AVSS}
            }
            about "clocked tail in the AVSS substrate, outside the deep n-well"
        }
        latch {
            ports {OUTP OUTN AOP AON VDDB VBL AVDD AVSS}
            devices {
                {M3 OUTN OUTP AON VBL}
                {M4 OUTP OUTN AOP VBL}
                {M5 OUTN OUTP VDDB VDDB}
                {M6 OUTP OUTN VDDB VDDB}
            }
            about "stacked latch: nMOS on the pair's drains in a p-well on VBL inside a deep n-well, pMOS on the boosted supply VDDB"
        }
        reset {
            ports {AOP AON OUTP OUTN CK AVDD VDDB VDDR}
            devices {
                {MR1 AOP CK AVDD AVDD}
                {MR2 AON CK AVDD AVDD}
                {MR3 OUTP CK AVDD AVDD}
                {MR4 OUTN CK AVDD AVDD}
                {MSW VDDB CK VDDR VDDB}
            }
            about "reset pMOS on AVDD; MSW returns VDDB to the rail VDDR while CK is low"
        }
        cb {
            ports {VDDB CK VCALP VCALN VBL AVSS}
            devices {
                {CB VDDB CK}
                {XV VDDB AVSS}
                {CDP VCALP AVSS}
                {CDN VCALN AVSS}
                {CDL VBL AVSS}
            }
            about "boost capacitor CB (top plate VDDB, bottom plate CK), divider XV from VDDB, and the decoupling of VCALP, VCALN and VBL"
        }
    }
    variable slice {
        name tbstal_slice
        ports {INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR VBL}
        instances {
            {xpair   inpair {AON AOP INP INN TAIL VCALP VCALN AVDD}}
            {xtail   tail   {TAIL CK AVSS}}
            {xlatch  latch  {OUTP OUTN AOP AON VDDB VBL AVDD AVSS}}
            {xreset  reset  {AOP AON OUTP OUTN CK AVDD VDDB VDDR}}
            {xcb     cb     {VDDB CK VCALP VCALN VBL AVSS}}
        }
    }
    # Devices that a sizes file may leave out, and groups of optional devices that only work together.
    variable optional {}
    variable groups {}
}

proc ::hodal::topo::tbstal::leafnames {} {
    variable leaves
    dict keys $leaves
}
