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
            ports {OUTP OUTN AOP AON VDDB AVSS}
            devices {
                {M3 OUTN OUTP AON AVSS}
                {M4 OUTP OUTN AOP AVSS}
                {M5 OUTN OUTP VDDB VDDB}
                {M6 OUTP OUTN VDDB VDDB}
            }
            about "stacked latch: nMOS on the pair's drains, pMOS on the boosted supply VDDB"
        }
        reset {
            ports {AOP AON OUTP OUTN CK CKB AVDD VDDB AVSS VDDR}
            devices {
                {MR1 AOP CK AVDD AVDD}
                {MR2 AON CK AVDD AVDD}
                {MR3 OUTP CK AVDD AVDD}
                {MR4 OUTN CK AVDD AVDD}
                {MSW VDDB SWG VDDR VDDB}
                {MSGP SWG CKB VDDB VDDB}
                {MSGN SWG CKB AVSS AVSS}
                {MCL AVDD AVDD VDDB VDDB}
                {MSWN VDDB CKB VDDR AVSS}
                {MSFP CKS CK AVDD AVDD}
                {MSFN CKS CK AVSS AVSS}
                {MSGD SWG CKS AVSS AVSS}
                {MSGU AVDD CK SWG AVSS}
                {MCLR AVDD VRB VDDB VDDB}
            }
            about "reset pMOS on AVDD; MSW returns VDDB to the rail VDDR in reset, its gate SWG from an inverter on VDDB; the reset order pulls SWG down from CK"
        }
        bstdrv {
            ports {CK CKB BST AVDD AVSS VDDR}
            devices {
                {MB1P CKB CK AVDD AVDD}
                {MB1N CKB CK AVSS AVSS}
                {MB2P BST CKB VDDR VDDR}
                {MB2N BST CKB AVSS AVSS}
                {MBFP CKF CK AVDD AVDD}
                {MBFN CKF CK AVSS AVSS}
                {MBD BST CKF AVSS AVSS}
            }
            about "boost driver: CKB from CK on AVDD, BST from CKB on the rail VDDR, and the BST pull-down from CK"
        }
        cb {
            ports {VDDB BST VCALP VCALN AVSS}
            devices {
                {CB VDDB BST}
                {CDP VCALP AVSS}
                {CDN VCALN AVSS}
            }
            about "boost capacitor CB (top plate VDDB, bottom plate BST) and the decoupling capacitors of VCALP and VCALN"
        }
    }
    variable slice {
        name tbstal_slice
        ports {INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR}
        instances {
            {xpair   inpair {AON AOP INP INN TAIL VCALP VCALN AVDD}}
            {xtail   tail   {TAIL CK AVSS}}
            {xlatch  latch  {OUTP OUTN AOP AON VDDB AVSS}}
            {xreset  reset  {AOP AON OUTP OUTN CK CKB AVDD VDDB AVSS VDDR}}
            {xbstdrv bstdrv {CK CKB BST AVDD AVSS VDDR}}
            {xcb     cb     {VDDB BST VCALP VCALN AVSS}}
        }
    }
    # Devices that a sizes file may leave out. The clamp MCL has no place in the floorplan yet. MSWN, an
    # nMOS from VDDR to VDDB with its gate on CKB, lifts VDDB quickly after BST falls. The reset order: a
    # small inverter from CK in bstdrv (MBFP, MBFN, net CKF) gates the BST pull-down MBD, and one in reset
    # (MSFP, MSFN, net CKS) gates the SWG pull-down MSGD, so that BST falls and MSW turns on from CK itself
    # as the reset pMOS turn on, not after the heavy CKB net has risen. MSGU, an nMOS from AVDD to SWG with
    # its gate on CK, lifts MSW's gate (to CK less a threshold) as CK rises, before BST does, so that less
    # of the boost leaks back through MSW while MSGP, on VDDB, is slow. MCLR is the limiter study's clamp
    # with its gate on a reference VRB. VRB is no pin of the reset leaf, so a study variant that sizes MCLR
    # adds the pin itself.
    variable optional {MCL MSWN MBFP MBFN MBD MSFP MSFN MSGD MSGU MCLR}
    # Optional devices that only work together: a sizes file names all of a group or none of it (a
    # pull-down without its inverter would leave its gate net floating).
    variable groups {{MBFP MBFN MBD} {MSFP MSFN MSGD}}
}

proc ::hodal::topo::tbstal::leafnames {} {
    variable leaves
    dict keys $leaves
}
