# Attempts of the lean-boost study: each a name and a dict of about, sizes, models, bench.
set ::hodal::study::base [::hodal::sizes::read [file join [file dirname [info script]] lean.sizes]]
proc ::hodal::study::lean {edits} { edit_sizes $::hodal::study::base $edits }
namespace eval ::hodal::study {
    # The edits of b3-pair32 and of the third cut, on which later attempts build.
    set pair32 {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 CB w 5.00 CB l 5.00 XV w 3.30 XV l 3.30 M1 m 32 M2 m 32 MT m 32}
    set third {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 M1 m 40 M2 m 40 MT m 40 MSW m 48 MSW l 0.50 CB w 6.00 CB l 6.00 XV w 6.00 XV l 6.00}

    list \
        [list probe [dict create about "the review's lean probe: pair and tail 24, CB and XV 4.0 um, MSW 6, VBL 0.40 V" \
            sizes [lean {}] models {drive_wp 60 drive_wn 30}]] \
        [list drive-half [dict create about "the probe with the clock driver halved" \
            sizes [lean {}] models {drive_wp 30 drive_wn 15}]] \
        [list drive-double [dict create about "the probe with the clock driver doubled" \
            sizes [lean {}] models {drive_wp 120 drive_wn 60}]] \
        [list cb50-xv30 [dict create about "CB 5.0 um, XV 3.0 um" \
            sizes [lean {CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 60 drive_wn 30}]] \
        [list cb55-xv25 [dict create about "CB 5.5 um, XV 2.5 um" \
            sizes [lean {CB w 5.50 CB l 5.50 XV w 2.50 XV l 2.50}] models {drive_wp 60 drive_wn 30}]] \
        [list cb60-xv30 [dict create about "CB 6.0 um, XV 3.0 um" \
            sizes [lean {CB w 6.00 CB l 6.00 XV w 3.00 XV l 3.00}] models {drive_wp 60 drive_wn 30}]] \
        [list cb60-xv20 [dict create about "CB 6.0 um, XV 2.0 um" \
            sizes [lean {CB w 6.00 CB l 6.00 XV w 2.00 XV l 2.00}] models {drive_wp 60 drive_wn 30}]] \
        [list msw10 [dict create about "the probe with MSW 10" \
            sizes [lean {MSW m 10}] models {drive_wp 60 drive_wn 30}]] \
        [list reset8 [dict create about "MR1 and MR2 8, MR3 and MR4 6, MSW 10, CB 5.0 um, XV 3.0 um" \
            sizes [lean {MR1 m 8 MR2 m 8 MR3 m 6 MR4 m 6 MSW m 10 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 60 drive_wn 30}]] \
        [list reset12 [dict create about "MR1 and MR2 12, MR3 and MR4 8, MSW 10, CB 5.0 um, XV 3.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 10 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 60 drive_wn 30}]] \
        [list reset8-drive-double [dict create about "reset8 with the clock driver doubled" \
            sizes [lean {MR1 m 8 MR2 m 8 MR3 m 6 MR4 m 6 MSW m 10 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60}]] \
        [list reset8-xv35 [dict create about "reset8 with XV 3.5 um" \
            sizes [lean {MR1 m 8 MR2 m 8 MR3 m 6 MR4 m 6 MSW m 10 CB w 5.00 CB l 5.00 XV w 3.50 XV l 3.50}] models {drive_wp 60 drive_wn 30}]] \
        [list msw20-drive-double [dict create about "reset8 with MSW 20 and the clock driver doubled" \
            sizes [lean {MR1 m 8 MR2 m 8 MR3 m 6 MR4 m 6 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 MSW m 20}] models {drive_wp 120 drive_wn 60}]] \
        [list reset12-msw20-drive-double [dict create about "reset12 with MSW 20 and the clock driver doubled" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 MSW m 20}] models {drive_wp 120 drive_wn 60}]] \
        [list msw20 [dict create about "reset8 with MSW 20" \
            sizes [lean {MR1 m 8 MR2 m 8 MR3 m 6 MR4 m 6 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 MSW m 20}] models {drive_wp 60 drive_wn 30}]] \
        [list msw30-drive-double [dict create about "reset8 with MSW 30 and the clock driver doubled" \
            sizes [lean {MR1 m 8 MR2 m 8 MR3 m 6 MR4 m 6 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 MSW m 30}] models {drive_wp 120 drive_wn 60}]] \
        [list r12-vbl45 [dict create about "reset12, MSW 20, driver doubled, VBL 0.45 V" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60 vbl_level 0.45}]] \
        [list r12-vbl50 [dict create about "reset12, MSW 20, driver doubled, VBL 0.50 V" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60 vbl_level 0.50}]] \
        [list r12-latch3 [dict create about "reset12, MSW 20, driver doubled, M3 and M4 3" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 M3 m 3 M4 m 3}] models {drive_wp 120 drive_wn 60}]] \
        [list r12-pair32 [dict create about "reset12, MSW 20, driver doubled, pair and tail 32" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list r12-cb55 [dict create about "reset12, MSW 20, driver doubled, CB 5.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.50 CB l 5.50 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60}]] \
        [list r12-drive-triple [dict create about "reset12, MSW 20, driver tripled" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 180 drive_wn 90}]] \
        [list r12-mr16 [dict create about "MR1 to MR4 16 and 12, MSW 20, driver doubled" \
            sizes [lean {MR1 m 16 MR2 m 16 MR3 m 12 MR4 m 12 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60}]] \
        [list r12-latchp3 [dict create about "reset12, MSW 20, driver doubled, M5 and M6 3" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 M5 m 3 M6 m 3}] models {drive_wp 120 drive_wn 60}]] \
        [list x-drive-huge [dict create about "reset12, MSW 20, a clock driver of 600 and 300 um a slice" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 600 drive_wn 300}]] \
        [list x-msw10 [dict create about "reset12, MSW 10, driver doubled" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 10 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60}]] \
        [list x-latch4 [dict create about "reset12, MSW 20, driver doubled, M3 and M4 4" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 M3 m 4 M4 m 4}] models {drive_wp 120 drive_wn 60}]] \
        [list x-latchp4 [dict create about "reset12, MSW 20, driver doubled, M5 and M6 4" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 M5 m 4 M6 m 4}] models {drive_wp 120 drive_wn 60}]] \
        [list x-both4 [dict create about "reset12, MSW 20, driver doubled, M3 to M6 4" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 M3 m 4 M4 m 4 M5 m 4 M6 m 4}] models {drive_wp 120 drive_wn 60}]] \
        [list x-mswl05 [dict create about "reset12, MSW 20 at L 0.5 um, driver doubled" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 20 CB w 5.00 CB l 5.00 XV w 3.00 XV l 3.00 MSW l 0.50}] models {drive_wp 120 drive_wn 60}]] \
        [list y-probe-huge [dict create about "the probe with a clock driver of 600 and 300 um a slice" \
            sizes [lean {}] models {drive_wp 600 drive_wn 300}]] \
        [list y-probe-huge-vbl [dict create about "y-probe-huge with the body bias behind 100 Ohm" \
            sizes [lean {}] models {drive_wp 600 drive_wn 300 vbl_resistance 100}]] \
        [list y-probe-huge-vbl-rail90 [dict create about "y-probe-huge-vbl with the rail at 0.90 V and no dropout" \
            sizes [lean {}] models {drive_wp 600 drive_wn 300 vbl_resistance 100 rail_level 0.90 rail_dropout 0}]] \
        [list y-probe-huge-vbl0 [dict create about "y-probe-huge with VBL at 0" \
            sizes [lean {}] models {drive_wp 600 drive_wn 300 vbl_level 0}]] \
        [list y-probe-huge-nowire [dict create about "y-probe-huge-vbl-rail90 without the wiring allowance" \
            sizes [lean {}] models {drive_wp 600 drive_wn 300 vbl_resistance 100 rail_level 0.90 rail_dropout 0} wiring 0]] \
        [list z-mswl1-cb6 [dict create about "MSW 30 at L 1.0 um, CB 6.0 um, XV 3.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 30 MSW l 1.00 CB w 6.00 CB l 6.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60}]] \
        [list z-mswl1-cb6-xv25 [dict create about "MSW 30 at L 1.0 um, CB 6.0 um, XV 2.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 30 MSW l 1.00 CB w 6.00 CB l 6.00 XV w 2.50 XV l 2.50}] models {drive_wp 120 drive_wn 60}]] \
        [list z-mswl05-cb6 [dict create about "MSW 24 at L 0.5 um, CB 6.0 um, XV 3.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 MSW l 0.50 CB w 6.00 CB l 6.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60}]] \
        [list z-mswl05-cb6-vbl0 [dict create about "z-mswl05-cb6 with VBL at 0" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 MSW l 0.50 CB w 6.00 CB l 6.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60 vbl_level 0}]] \
        [list z-mswl05-cb6-vbl2 [dict create about "z-mswl05-cb6 with VBL at 0.2 V" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 MSW l 0.50 CB w 6.00 CB l 6.00 XV w 3.00 XV l 3.00}] models {drive_wp 120 drive_wn 60 vbl_level 0.2}]] \
        [list z-mswl05-cb7 [dict create about "MSW 24 at L 0.5 um, CB 7.0 um, XV 3.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 MSW l 0.50 CB w 7.00 CB l 7.00 XV w 3.50 XV l 3.50}] models {drive_wp 120 drive_wn 60}]] \
        [list b3 [dict create about "MR1 and MR2 12, MR3 and MR4 8, MSW 24, CB 5.0 um, XV 3.3 um, driver doubled" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 CB w 5.00 CB l 5.00 XV w 3.30 XV l 3.30}] models {drive_wp 120 drive_wn 60}]] \
        [list b3-pair32 [dict create about "b3 with the pair and tail at 32" \
            sizes [lean $pair32] models {drive_wp 120 drive_wn 60}]] \
        [list b3-xv35 [dict create about "b3 with XV 3.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 CB w 5.00 CB l 5.00 XV w 3.50 XV l 3.50}] models {drive_wp 120 drive_wn 60}]] \
        [list b3-cb55-xv35 [dict create about "b3 with CB 5.5 um, XV 3.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 24 CB w 5.50 CB l 5.50 XV w 3.50 XV l 3.50}] models {drive_wp 120 drive_wn 60}]] \
        [list b3-msw30 [dict create about "b3 with MSW 30" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 30 CB w 5.00 CB l 5.00 XV w 3.30 XV l 3.30}] models {drive_wp 120 drive_wn 60}]] \
        [list b3-mr10 [dict create about "b3 with MR3 and MR4 10" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 24 CB w 5.00 CB l 5.00 XV w 3.30 XV l 3.30}] models {drive_wp 120 drive_wn 60}]] \
        [list b4-tap22 [dict create about "b3-pair32 with the taps' common mode at 0.22 AVDD" \
            sizes [lean $pair32] models {drive_wp 120 drive_wn 60} bench {kcal 0.22}]] \
        [list b4-tap25 [dict create about "b3-pair32 with the taps' common mode at 0.25 AVDD" \
            sizes [lean $pair32] models {drive_wp 120 drive_wn 60} bench {kcal 0.25}]] \
        [list b4-vbl50 [dict create about "b3-pair32 with VBL at 0.50 V" \
            sizes [lean $pair32] models {drive_wp 120 drive_wn 60 vbl_level 0.50}]] \
        [list b4-msw30l05 [dict create about "b3-pair32 with MSW 30 at L 0.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 30 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 3.30 XV l 3.30 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b4-msw36l05-cb55 [dict create about "b3-pair32 with MSW 36 at L 0.5 um, CB 5.5 um, XV 3.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 MSW m 36 MSW l 0.50 CB w 5.50 CB l 5.50 XV w 3.50 XV l 3.50 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list p1-std [dict create about "b3-pair32 with the stack's nfet_01v8 pair at L 0.15 um" \
            sizes [lean [concat $pair32 {M1 model nfet_01v8 M2 model nfet_01v8}]] models {drive_wp 120 drive_wn 60}]] \
        [list p1-std-l18 [dict create about "b3-pair32 with the nfet_01v8 pair at L 0.18 um" \
            sizes [lean [concat $pair32 {M1 model nfet_01v8 M2 model nfet_01v8 M1 l 0.18 M2 l 0.18}]] models {drive_wp 120 drive_wn 60}]] \
        [list p1-std-tap25 [dict create about "the nfet_01v8 pair with the taps' common mode at 0.25 AVDD" \
            sizes [lean [concat $pair32 {M1 model nfet_01v8 M2 model nfet_01v8}]] models {drive_wp 120 drive_wn 60} bench {kcal 0.25}]] \
        [list p1-std-vbl50 [dict create about "the nfet_01v8 pair with VBL at 0.50 V" \
            sizes [lean [concat $pair32 {M1 model nfet_01v8 M2 model nfet_01v8}]] models {drive_wp 120 drive_wn 60 vbl_level 0.50}]] \
        [list b5-m36-xv38 [dict create about "MSW 36 at L 0.5 um, CB 5.0 um, XV 3.8 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 36 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 3.80 XV l 3.80}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m48-xv38 [dict create about "MSW 48 at L 0.5 um, CB 5.0 um, XV 3.8 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 3.80 XV l 3.80}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m48-xv40 [dict create about "MSW 48 at L 0.5 um, CB 5.0 um, XV 4.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 4.00 XV l 4.00}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m48-cb55-xv42 [dict create about "MSW 48 at L 0.5 um, CB 5.5 um, XV 4.2 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 48 MSW l 0.50 CB w 5.50 CB l 5.50 XV w 4.20 XV l 4.20}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m36l042-xv36 [dict create about "MSW 36 at L 0.42 um, CB 5.0 um, XV 3.6 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 36 MSW l 0.42 CB w 5.00 CB l 5.00 XV w 3.60 XV l 3.60}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m48l06-xv38 [dict create about "MSW 48 at L 0.6 um, CB 5.0 um, XV 3.8 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 48 MSW l 0.60 CB w 5.00 CB l 5.00 XV w 3.80 XV l 3.80}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m48-xv38-mr10 [dict create about "b5-m48-xv38 with MR3 and MR4 10" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 3.80 XV l 3.80 MR3 m 10 MR4 m 10}] models {drive_wp 120 drive_wn 60}]] \
        [list b5-m48-xv38-pair40 [dict create about "b5-m48-xv38 with the pair and tail at 40" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 8 MR4 m 8 M1 m 32 M2 m 32 MT m 32 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 3.80 XV l 3.80 M1 m 40 M2 m 40 MT m 40}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-xv45 [dict create about "MSW 48 at L 0.5 um, MR3 and MR4 10, CB 5.0 um, XV 4.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 4.50 XV l 4.50 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-xv50 [dict create about "MSW 48 at L 0.5 um, MR3 and MR4 10, CB 5.0 um, XV 5.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 5.00 XV l 5.00 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-cb60-xv55 [dict create about "MSW 48 at L 0.5 um, MR3 and MR4 10, CB 6.0 um, XV 5.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 48 MSW l 0.50 CB w 6.00 CB l 6.00 XV w 5.50 XV l 5.50 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-l035-xv40 [dict create about "MSW 24 at L 0.35 um, MR3 and MR4 10, CB 5.0 um, XV 4.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 24 CB w 5.00 CB l 5.00 XV w 4.00 XV l 4.00 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-m60-xv50 [dict create about "MSW 60 at L 0.5 um, MR3 and MR4 10, CB 5.0 um, XV 5.0 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 60 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 5.00 XV l 5.00 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-xv50-pair40 [dict create about "b6-xv50 with the pair and tail at 40" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 48 MSW l 0.50 CB w 5.00 CB l 5.00 XV w 5.00 XV l 5.00 M1 m 40 M2 m 40 MT m 40}] models {drive_wp 120 drive_wn 60}]] \
        [list b6-l06-xv55 [dict create about "MSW 48 at L 0.6 um, MR3 and MR4 10, CB 5.0 um, XV 5.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 MSW m 48 MSW l 0.60 CB w 5.00 CB l 5.00 XV w 5.50 XV l 5.50 M1 m 32 M2 m 32 MT m 32}] models {drive_wp 120 drive_wn 60}]] \
        [list b7-cb60-xv60 [dict create about "pair and tail 40, MSW 48 at L 0.5 um, MR3 and MR4 10, CB 6.0 um, XV 6.0 um" \
            sizes [lean $third] models {drive_wp 120 drive_wn 60}]] \
        [list b7-cb60-xv60-l06 [dict create about "b7-cb60-xv60 with MSW at L 0.6 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 M1 m 40 M2 m 40 MT m 40 MSW m 48 MSW l 0.60 CB w 6.00 CB l 6.00 XV w 6.00 XV l 6.00}] models {drive_wp 120 drive_wn 60}]] \
        [list b7-cb55-xv55 [dict create about "pair and tail 40, MSW 48 at L 0.5 um, MR3 and MR4 10, CB 5.5 um, XV 5.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 M1 m 40 M2 m 40 MT m 40 MSW m 48 MSW l 0.50 CB w 5.50 CB l 5.50 XV w 5.50 XV l 5.50}] models {drive_wp 120 drive_wn 60}]] \
        [list b7-xv55-l06 [dict create about "pair and tail 40, MSW 48 at L 0.6 um, MR3 and MR4 10, CB 5.0 um, XV 5.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 M1 m 40 M2 m 40 MT m 40 MSW m 48 MSW l 0.60 CB w 5.00 CB l 5.00 XV w 5.50 XV l 5.50}] models {drive_wp 120 drive_wn 60}]] \
        [list b7-xv55-l06-m60 [dict create about "b7-xv55-l06 with MSW 60" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 M1 m 40 M2 m 40 MT m 40 MSW m 60 MSW l 0.60 CB w 5.00 CB l 5.00 XV w 5.50 XV l 5.50}] models {drive_wp 120 drive_wn 60}]] \
        [list b7-cb65-xv65 [dict create about "pair and tail 40, MSW 48 at L 0.5 um, MR3 and MR4 10, CB 6.5 um, XV 6.5 um" \
            sizes [lean {MR1 m 12 MR2 m 12 MR3 m 10 MR4 m 10 M1 m 40 M2 m 40 MT m 40 MSW m 48 MSW l 0.50 CB w 6.50 CB l 6.50 XV w 6.50 XV l 6.50}] models {drive_wp 120 drive_wn 60}]] \
        [list cut3 [dict create about "chosen for the third cut: b7-cb60-xv60, at all 21 corners" \
            sizes [lean $third] models {drive_wp 120 drive_wn 60} full 1]] \
        [list cut3-l06 [dict create about "the third cut with MSW at L 0.6 um (b7-cb60-xv60-l06), at all 21 corners" \
            sizes [lean [concat $third {MSW l 0.60}]] models {drive_wp 120 drive_wn 60} full 1]] \
        [list p2-std [dict create about "the third cut with the stack's nfet_01v8 pair at L 0.15 um, at all 21 corners" \
            sizes [lean [concat $third {M1 model nfet_01v8 M2 model nfet_01v8}]] models {drive_wp 120 drive_wn 60} full 1]] \
        [list p2-std-l18 [dict create about "p2-std with the pair at L 0.18 um" \
            sizes [lean [concat $third {M1 model nfet_01v8 M2 model nfet_01v8 M1 l 0.18 M2 l 0.18}]] models {drive_wp 120 drive_wn 60}]] \
        [list p2-std-tap25 [dict create about "p2-std with the taps' common mode at 0.25 AVDD" \
            sizes [lean [concat $third {M1 model nfet_01v8 M2 model nfet_01v8}]] models {drive_wp 120 drive_wn 60} bench {kcal 0.25}]] \
        [list p2-std-vbl50 [dict create about "p2-std with VBL at 0.50 V" \
            sizes [lean [concat $third {M1 model nfet_01v8 M2 model nfet_01v8}]] models {drive_wp 120 drive_wn 60 vbl_level 0.50}]]
}
