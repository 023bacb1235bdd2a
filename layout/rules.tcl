# sky130 layout rules for the HODAL leaf drawings, in um: a dict that the drawing procedures of
# layout/lib.tcl read through ::hodal::layout::R, so no rule value is a bare number in drawing code.
# Values are those of Magic's sky130A DRC deck (the rule names in brackets); a contact or via is drawn
# as Magic's contact type, whose drawn size includes the via's own enclosure (Magic's via1 of
# 0.26 um is the 0.15 um cut and 0.055 um of metal on every side).

namespace eval ::hodal::layout {
    variable rules [dict create \
        grid               0.005 \
        diff.w             0.15 \
        diff.sp            0.27 \
        fet.wmin           0.42 \
        diff.ext           0.25 \
        poly.w             0.15 \
        poly.sp            0.21 \
        poly.diff.sp       0.075 \
        poly.endcap        0.13 \
        licon.w            0.17 \
        licon.sp           0.17 \
        licon.gate.sp      0.055 \
        diff.licon.enc     0.04 \
        diff.licon.enc1    0.06 \
        tap.licon.enc      0.12 \
        poly.licon.enc     0.05 \
        poly.licon.enc1    0.08 \
        pc.ndiff.sp        0.19 \
        pc.pdiff.sp        0.235 \
        li.w               0.17 \
        li.sp              0.17 \
        li.licon.enc1      0.08 \
        mcon.w             0.17 \
        m1.mcon.enc        0.03 \
        m1.mcon.enc1       0.06 \
        m1.w               0.14 \
        m1.sp              0.14 \
        via1.w             0.26 \
        via1.sp            0.06 \
        m1.via1.enc1       0.03 \
        m2.via1.enc1       0.03 \
        m2.w               0.14 \
        m2.sp              0.14 \
        via2.w             0.28 \
        via2.sp            0.12 \
        m2.via2.enc1       0.045 \
        m3.via2.enc        0.025 \
        m3.w               0.30 \
        m3.sp              0.30 \
        m3.area            0.24 \
        via3.w             0.32 \
        via3.sp            0.08 \
        m3.via3.enc1       0.03 \
        m4.via3.enc        0.005 \
        m4.w               0.30 \
        m4.sp              0.30 \
        m3.wide.sp         0.40 \
        m4.wide.sp         0.40 \
        capm.w             1.00 \
        capm.sp            0.84 \
        m3.capm.enc        0.14 \
        capm.mimcc.enc     0.08 \
        capm.via3.sp       0.08 \
        capm.via2.sp       0.10 \
        capm.m3.sp         1.34 \
        mimcc.w            0.32 \
        m4.mimcc.enc       0.005 \
        nwell.w            0.84 \
        nwell.sp           1.27 \
        nwell.pdiff.enc    0.18 \
        nwell.nsd.enc      0.18 \
        ndiff.nwell.sp     0.34 \
        psd.nwell.sp       0.13 \
        dnwell.w           3.00 \
        dnwell.sp          6.30 \
        dnwell.nwell.sp    4.50 \
        nwell.dnwell.out   0.40 \
        nwell.dnwell.in    1.03 \
        lu.ntap.dist       15.0 \
        lu.ptap.dist       15.0 \
        track.pitch        0.80 \
        track.m2w          0.20 \
    ]
    # Where each value comes from (Magic's sky130A DRC deck):
    #   diff.w diff/tap.1, diff.sp diff/tap.3, fet.wmin diff/tap.2, diff.ext poly.7 (diffusion past
    #   the gate), poly.w poly.1a, poly.sp poly.2, poly.diff.sp poly.4, poly.endcap poly.8,
    #   licon.* licon.1 and licon.2, licon.gate.sp licon.11, diff.licon.enc licon.5a,
    #   diff.licon.enc1 licon.5c (one direction), tap.licon.enc licon.7, poly.licon.enc licon.8,
    #   poly.licon.enc1 licon.8a, pc.ndiff.sp licon.14, pc.pdiff.sp licon.9 + psdm.5a,
    #   li.w li.1, li.sp li.3, li.licon.enc1 li.5, mcon.w mcon.1, m1.mcon.enc met1.4,
    #   m1.mcon.enc1 met1.5, m1.w met1.1, m1.sp met1.2, via1.w via.1a + 2 * via.4a,
    #   via1.sp via.2 - 2 * via.4a, m1.via1.enc1 via.5a - via.4a, m2.via1.enc1 met2.5 - met2.4,
    #   m2.w met2.1, m2.sp met2.2, via2.w via2.1a + 2 * via2.4, via2.sp via2.2 - 2 * via2.4,
    #   m2.via2.enc1 via2.4a - via2.4, m3.via2.enc met3.4, m3.w met3.1, m3.sp met3.2, m3.area met3.6,
    #   via3.w via3.1 + 2 * via3.4, via3.sp via3.2 - 2 * via3.4, m3.via3.enc1 via3.5 - via3.4,
    #   m4.via3.enc met4.3 - via3.4, m4.w met4.1, m4.sp met4.2, m3.wide.sp met3.3d and m4.wide.sp met4.5b
    #   (next to metal wider than 3 um), capm.w capm.1, capm.sp capm.2a,
    #   m3.capm.enc capm.3, capm.mimcc.enc capm.4 - via3.4, capm.via3.sp capm.5 - via3.4,
    #   capm.via2.sp capm.8 - via2.4, capm.m3.sp capm.11, mimcc.w via3.1 + 2 * via3.4,
    #   m4.mimcc.enc met4.3 - via3.4, nwell.w nwell.1, nwell.sp nwell.2a, nwell.pdiff.enc diff/tap.8,
    #   nwell.nsd.enc diff/tap.10, ndiff.nwell.sp diff/tap.9, psd.nwell.sp diff/tap.11,
    #   dnwell.w dnwell.2, dnwell.sp dnwell.3, dnwell.nwell.sp nwell.7,
    #   nwell.dnwell.out and nwell.dnwell.in nwell.5a (the n-well ring over the deep n-well's edge),
#   lu.ntap.dist LU.3 (p-diffusion to its nearest n-well tap, less than this), lu.ptap.dist LU.2.1
#   (n-diffusion in a deep n-well to its nearest p-well tap, less than this). track.pitch and
#   track.m2w are the project's channel tracks: a metal3 via2 pad, metal3 spacing and a metal3 line;
#   metal2 lines to them.
}
