# Limiter study: a VDDB ceiling that separates the 0.9 V and 1.1 V corners

Runs of 2026-12-23, schematic netlists, one ngspice thread a run. Each variant's netlists were written by
lib/hodal/study/candidates.tcl from design/tbstal.sizes. The runs started from the worktree between commits
ac915ca and 64fa2e9, and the file as committed in 64fa2e9 writes the same netlists for every variant run
(checked by writing them again and comparing). Benches and sign-off configuration are those of 851e633. Each figure
comes from one of these commands, with V the variant and C the corner:

    OMP_NUM_THREADS=1 signoff sim -j 1 signoff/tbstal.toml tpd --corner C --schematic --at vcm=0.8 -D views=build/limit/V/cells --out build/limit/V/tpd-C
    OMP_NUM_THREADS=1 signoff sim -j 1 signoff/tbstal.toml boost --corner C --schematic -D views=build/limit/V/cells --out build/limit/V/boost-C
    OMP_NUM_THREADS=1 signoff sim -j 1 build/limit/tbstal-energy.toml energy --corner tt --schematic -D views=build/limit/V/cells --out build/limit/V/energy-tt

The third uses a scratch copy of the sign-off configuration that adds the study deck
lib/hodal/study/energy.sp as the bench `energy`. The rows are those of the locked limits: tpd at most 600 ps
and the VDDB peak at most 1.5 V in both phases at all 21 corners.

## The candidates

A name ending in q has the review's quick fix of the reset-phase peak (MB1P and MB1N 24 fingers), the
stand-in for the new reset order and driver. The others have today's driver (6 fingers).

1. Plain boost. CB swept from 4.0 to 6.0 um side. The peak is about AVDD (1 + k) less the latch's draw,
   with k set by CB and the parasitics of VDDB. k does not depend on AVDD, so the 1.1 V corners get
   about 0.3 V more than the 0.9 V ones. It cannot separate them.
2. Clamp on a reference. MCLR, a pfet_01v8_lvt from VDDB to AVDD with its gate on VRB, conducts once VDDB
   passes VRB + |Vtp|, whatever AVDD is. VRB is a new pin of the reset leaf. In the study a source in the
   slice feeds it (a study model of the channel's reference, the same at every corner). It should separate
   the supplies, but its level follows |Vtp| of the lvt pMOS and it is soft. The corner that needs the most
   boost (fs_0v9_125, slow nMOS with fast pMOS, hot) has the lowest clamp level, and the corner with the
   highest peak (ss_1v1_m40, slow pMOS, cold) the highest.
3. Regulated rail. MSW, MSWN and the BST inverter (MB2P) move onto VDDR = min(AVDD, VRB), so VDDB is
   precharged to VDDR and boosted to about VDDR (1 + k) at every AVDD above VRB. At 0.9 V the regulator is
   in dropout and VDDR sits a little below AVDD. The regulator is a bank cell, modelled in the slice as a
   current source from AVDD that holds VDDR at min(AVDD, VRB) through 100 Ohm (a pass pMOS with an error
   amplifier, taken at its open-loop 1/gm since the loop has little gain at the clock rate), 2 pF of
   decoupling, and an F element that draws six times this slice's VDDR current on the same edges and
   returns it to AVDD, so that AVDD pays one slice's share. Variants named rail also put the first
   inverter (MB1P) on VDDR. Variants named railb keep it on AVDD, so that CKB swings to AVDD.
   The rewiring of MSW, MSWN, MB1P and MB2P is an edit of the study on the written netlists, with a VDDR pin
   on the reset and driver leaves. The slice keeps its nine pins, so the benches run unchanged.

## Screening

tpd is the tpd bench's tpd_ps at VCM 0.8 V (the larger of both signs, and in brackets tpd_measured_ps where
the bench judged 1000 ps because VDDB moved by more than 5 mV between the last two edges). cmp / rst are
the boost bench's peak_cmp_v and peak_rst_v. The two variants with a 30 Ohm regulator were run at
sf_1v1_m40 and fs_1v1_m40 as well: railb90c70r30q gave cmp / rst 1.506 / 1.695 and 1.451 / 1.765 V there,
railb90c65r30q 1.483 / 1.678 and 1.426 / 1.743 V.

| variant | what | tpd ss_0v9_m40 ps | tpd fs_0v9_125 ps | cmp / rst ss_0v9_m40 V | cmp / rst ss_1v1_m40 V | cmp / rst ff_1v1_m40 V |
|---|---|---|---|---|---|---|
| plain40 | plain boost, CB 4.0 um side | 1000 (measured 655) | 1000 | not run | 1.535 / 1.653 | not run |
| plain45 | plain boost, CB 4.5 um side | 1000 (measured 611) | 887 | not run | 1.608 / 1.701 | not run |
| plain50 | plain boost, CB 5.0 um side | 1000 (measured 588) | 762 | not run | 1.665 / 1.736 | not run |
| plain55 | plain boost, CB 5.5 um side | 1000 (measured 575) | 697 | not run | 1.711 / 1.764 | not run |
| plain60 | plain boost, CB 6.0 um side | 1000 (measured 568) | 661 | 1.307 / 1.422 | 1.745 / 1.786 | 1.708 / 1.665 |
| plain40q | plain boost, CB 4.0 um side, quick fix | 629 | 1000 | not run | 1.549 / 1.665 | not run |
| plain45q | plain boost, CB 4.5 um side, quick fix | 558 | 779 | not run | 1.627 / 1.721 | not run |
| plain50q | plain boost, CB 5.0 um side, quick fix | 517 | 667 | not run | 1.689 / 1.763 | not run |
| plain55q | plain boost, CB 5.5 um side, quick fix | 493 | 606 | not run | 1.739 / 1.797 | not run |
| plain60q | plain boost, CB 6.0 um side, quick fix | 478 | 570 | 1.413 / 1.433 | 1.778 / 1.826 | 1.710 / 1.758 |
| clr85m8q | CB 5.5 um, clamp MCLR 8 x 1/0.35 with its gate on VRB 0.85 V, quick fix | 539 | 743 | 1.346 / 1.373 | 1.626 / 1.624 | 1.539 / 1.493 |
| clr90m8q | CB 5.5 um, clamp MCLR 8 x 1/0.35 with its gate on VRB 0.90 V, quick fix | 539 | 721 | 1.347 / 1.376 | 1.639 / 1.653 | 1.551 / 1.524 |
| clr85m16q | CB 5.5 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.85 V, quick fix | 584 | 829 | 1.303 / 1.336 | 1.569 / 1.565 | 1.481 / 1.419 |
| clr90c6q | CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.90 V, quick fix | 554 | 743 | 1.331 / 1.361 | 1.616 / 1.611 | 1.529 / 1.467 |
| clr100c6q | CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 1.00 V, quick fix | 556 | 689 | 1.331 / 1.361 | 1.645 / 1.673 | 1.562 / 1.536 |
| rail90c50q | CB 5.0 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.90 V), quick fix | 1000 (measured 599) | 854 | 1.286 / 1.395 | 1.271 / 1.565 | 1.327 / 1.525 |
| rail90c55q | CB 5.5 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.90 V), quick fix | 1000 (measured 579) | 783 | 1.306 / 1.408 | 1.297 / 1.581 | 1.366 / 1.548 |
| rail90c60q | CB 6.0 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.90 V), quick fix | 1000 (measured 567) | 743 | 1.317 / 1.419 | 1.317 / 1.593 | 1.395 / 1.567 |
| rail95c55q | CB 5.5 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.95 V), quick fix | 1000 (measured 579) | 783 | 1.306 / 1.408 | 1.402 / 1.656 | 1.423 / 1.581 |
| railb90c60q | CB 6.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix | 524 | 638 | 1.349 / 1.433 | 1.421 / 1.706 | 1.413 / 1.704 |
| railb90c60s12q | as railb90c60q, MSW 12 fingers | 557 | 878 | 1.319 / 1.417 | 1.373 / 1.666 | 1.319 / 1.625 |
| railb90c65q | CB 6.5 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix | 514 | 612 | 1.358 / 1.445 | 1.450 / 1.726 | 1.442 / 1.728 |
| railb90c70q | CB 7.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix | 508 | 596 | 1.364 / 1.455 | 1.473 / 1.742 | 1.464 / 1.748 |
| railb90c70r30q | as railb90c70q, regulator output impedance 30 Ohm | 476 | 552 | not run | 1.488 / 1.748 | 1.491 / 1.750 |
| railb90c65r30q | as railb90c65q, regulator output impedance 30 Ohm | 483 | 567 | not run | 1.464 / 1.731 | 1.465 / 1.730 |

The rail variants with the first inverter on VDDR leave VDDB short of its precharge at the 0.9 V corners
(vddb_edge_v 0.68 to 0.72 V at ss_0v9_m40), so the tpd bench finds no steady state there. Keeping MB1 on
AVDD (railb) mends that at the quick-fix driver. In a debug run of rail90c55q at ss_1v1_m40 (the boost
deck with a wrdata line added, run by ngspice alone) VDDR swung between 0.816 and 0.896 V over a cycle, and
BST rose from 0.88 to 1.13 V after CK fell, before the BST inverter's nMOS pulled it down, and VDDB with it
to 1.57 V. The likely path is the rising CKB coupling through the large gate of MB2P into BST while neither
MB2 device holds it. That was not checked further. It is the reset-phase peak, and no limiter here acts on
it. At ss_1v1_m40 it stands about 0.27 V above the comparison peak in the rail variants (railb90c70q) and
about 0.05 V above it in the plain boost (plain60q).

## The chosen sizes at 21 corners

Each candidate at its best sizes of the screening, with the quick fix and with today's driver.
vddb_edge_v and winner_end_v are the boost bench's (the least VDDB at a clock edge and the least winner
level at 1 mV).

### plain60q: plain boost, CB 6.0 um side, quick fix

| corner | tpd_ps | tpd_measured_ps | peak_cmp_v | peak_rst_v | vddb_edge_v | winner_end_v | misses |
|---|---|---|---|---|---|---|---|
| tt | 265 | 265 | 1.524 | 1.605 | 0.985 | 1.362 | cmp +24 mV, rst +105 mV |
| tt_0v9_m40 | 308 | 308 | 1.431 | 1.486 | 0.864 | 1.313 | met |
| tt_0v9_125 | 383 | 383 | 1.305 | 1.393 | 0.859 | 1.141 | met |
| tt_1v1_m40 | 213 | 213 | 1.715 | 1.788 | 1.096 | 1.541 | cmp +215 mV, rst +288 mV |
| tt_1v1_125 | 278 | 278 | 1.597 | 1.670 | 1.089 | 1.366 | cmp +97 mV, rst +170 mV |
| ss_0v9_m40 | 478 | 478 | 1.413 | 1.433 | 0.804 | 1.298 | met |
| ss_0v9_125 | 494 | 494 | 1.309 | 1.408 | 0.831 | 1.159 | met |
| ss_1v1_m40 | 293 | 293 | 1.778 | 1.826 | 1.087 | 1.598 | cmp +278 mV, rst +326 mV |
| ss_1v1_125 | 332 | 332 | 1.639 | 1.723 | 1.076 | 1.429 | cmp +139 mV, rst +223 mV |
| ff_0v9_m40 | 236 | 236 | 1.394 | 1.466 | 0.888 | 1.258 | met |
| ff_0v9_125 | 332 | 332 | 1.273 | 1.336 | 0.879 | 1.070 | met |
| ff_1v1_m40 | 170 | 170 | 1.710 | 1.758 | 1.098 | 1.503 | cmp +210 mV, rst +258 mV |
| ff_1v1_125 | 238 | 238 | 1.609 | 1.635 | 1.091 | 1.323 | cmp +109 mV, rst +135 mV |
| sf_0v9_m40 | 365 | 365 | 1.423 | 1.407 | 0.814 | 1.344 | met |
| sf_0v9_125 | 357 | 357 | 1.350 | 1.436 | 0.855 | 1.215 | met |
| sf_1v1_m40 | 204 | 204 | 1.731 | 1.788 | 1.091 | 1.619 | cmp +231 mV, rst +288 mV |
| sf_1v1_125 | 260 | 260 | 1.648 | 1.720 | 1.087 | 1.447 | cmp +148 mV, rst +220 mV |
| fs_0v9_m40 | 499 | 499 | 1.407 | 1.476 | 0.842 | 1.225 | met |
| fs_0v9_125 | 570 | 570 | 1.249 | 1.299 | 0.836 | 1.033 | met |
| fs_1v1_m40 | 341 | 341 | 1.751 | 1.762 | 1.097 | 1.460 | cmp +251 mV, rst +262 mV |
| fs_1v1_125 | 362 | 362 | 1.576 | 1.584 | 1.085 | 1.265 | cmp +76 mV, rst +84 mV |

### clr90c6q: CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.90 V, quick fix

| corner | tpd_ps | tpd_measured_ps | peak_cmp_v | peak_rst_v | vddb_edge_v | winner_end_v | misses |
|---|---|---|---|---|---|---|---|
| tt | 299 | 299 | 1.395 | 1.398 | 0.977 | 1.238 | met |
| tt_0v9_m40 | 343 | 343 | 1.340 | 1.393 | 0.860 | 1.257 | met |
| tt_0v9_125 | 445 | 445 | 1.196 | 1.212 | 0.848 | 1.047 | met |
| tt_1v1_m40 | 239 | 239 | 1.560 | 1.540 | 1.093 | 1.373 | cmp +60 mV, rst +40 mV |
| tt_1v1_125 | 337 | 337 | 1.414 | 1.345 | 1.089 | 1.172 | met |
| ss_0v9_m40 | 554 | 554 | 1.331 | 1.361 | 0.809 | 1.230 | met |
| ss_0v9_125 | 567 | 567 | 1.206 | 1.266 | 0.823 | 1.087 | met |
| ss_1v1_m40 | 323 | 323 | 1.616 | 1.611 | 1.079 | 1.454 | cmp +116 mV, rst +111 mV |
| ss_1v1_125 | 395 | 395 | 1.454 | 1.410 | 1.065 | 1.236 | met |
| ff_0v9_m40 | 262 | 262 | 1.304 | 1.345 | 0.883 | 1.194 | met |
| ff_0v9_125 | 391 | 391 | 1.158 | 1.138 | 0.876 | 0.976 | met |
| ff_1v1_m40 | 194 | 194 | 1.529 | 1.467 | 1.095 | 1.295 | cmp +29 mV |
| ff_1v1_125 | 289 | 289 | 1.407 | 1.304 | 1.093 | 1.139 | met |
| sf_0v9_m40 | 439 | 439 | 1.335 | 1.356 | 0.818 | 1.276 | met |
| sf_0v9_125 | 398 | 398 | 1.254 | 1.303 | 0.846 | 1.150 | met |
| sf_1v1_m40 | 226 | 226 | 1.609 | 1.618 | 1.085 | 1.504 | cmp +109 mV, rst +118 mV |
| sf_1v1_125 | 298 | 298 | 1.469 | 1.424 | 1.079 | 1.271 | met |
| fs_0v9_m40 | 557 | 557 | 1.278 | 1.318 | 0.823 | 1.133 | met |
| fs_0v9_125 | 743 | 743 | 1.132 | 1.111 | 0.834 | 0.929 | tpd +143 ps |
| fs_1v1_m40 | 399 | 399 | 1.512 | 1.437 | 1.094 | 1.226 | cmp +12 mV |
| fs_1v1_125 | 468 | 468 | 1.389 | 1.291 | 1.091 | 1.113 | met |

### railb90c70q: CB 7.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix

| corner | tpd_ps | tpd_measured_ps | peak_cmp_v | peak_rst_v | vddb_edge_v | winner_end_v | misses |
|---|---|---|---|---|---|---|---|
| tt | 318 | 318 | 1.394 | 1.627 | 0.833 | 1.330 | rst +127 mV |
| tt_0v9_m40 | 331 | 331 | 1.388 | 1.524 | 0.807 | 1.340 | rst +24 mV |
| tt_0v9_125 | 408 | 408 | 1.285 | 1.459 | 0.793 | 1.175 | met |
| tt_1v1_m40 | 285 | 285 | 1.468 | 1.760 | 0.853 | 1.414 | rst +260 mV |
| tt_1v1_125 | 379 | 379 | 1.366 | 1.655 | 0.838 | 1.274 | rst +155 mV |
| ss_0v9_m40 | 508 | 508 | 1.364 | 1.455 | 0.744 | 1.312 | met |
| ss_0v9_125 | 514 | 514 | 1.278 | 1.463 | 0.766 | 1.188 | met |
| ss_1v1_m40 | 383 | 383 | 1.473 | 1.742 | 0.824 | 1.414 | rst +242 mV |
| ss_1v1_125 | 436 | 436 | 1.393 | 1.691 | 0.816 | 1.304 | rst +191 mV |
| ff_0v9_m40 | 255 | 255 | 1.370 | 1.523 | 0.841 | 1.298 | rst +23 mV |
| ff_0v9_125 | 355 | 355 | 1.252 | 1.411 | 0.818 | 1.118 | met |
| ff_1v1_m40 | 236 | 236 | 1.464 | 1.748 | 0.861 | 1.409 | rst +248 mV |
| ff_1v1_125 | 337 | 337 | 1.355 | 1.628 | 0.846 | 1.249 | rst +128 mV |
| sf_0v9_m40 | 435 | 435 | 1.410 | 1.429 | 0.752 | 1.359 | met |
| sf_0v9_125 | 384 | 384 | 1.348 | 1.493 | 0.796 | 1.250 | met |
| sf_1v1_m40 | 362 | 362 | 1.494 | 1.688 | 0.827 | 1.429 | rst +188 mV |
| sf_1v1_125 | 363 | 363 | 1.422 | 1.681 | 0.834 | 1.329 | rst +181 mV |
| fs_0v9_m40 | 511 | 511 | 1.339 | 1.523 | 0.782 | 1.247 | rst +23 mV |
| fs_0v9_125 | 596 | 596 | 1.178 | 1.368 | 0.759 | 1.065 | met |
| fs_1v1_m40 | 398 | 398 | 1.415 | 1.764 | 0.856 | 1.355 | rst +264 mV |
| fs_1v1_125 | 476 | 476 | 1.291 | 1.592 | 0.836 | 1.190 | rst +92 mV |

### plain60: plain boost, CB 6.0 um side

| corner | tpd_ps | tpd_measured_ps | peak_cmp_v | peak_rst_v | vddb_edge_v | winner_end_v | misses |
|---|---|---|---|---|---|---|---|
| tt | 273 | 273 | 1.499 | 1.519 | 0.962 | 1.362 | rst +19 mV |
| tt_0v9_m40 | 330 | 330 | 1.378 | 1.456 | 0.799 | 1.296 | met |
| tt_0v9_125 | 412 | 412 | 1.260 | 1.289 | 0.795 | 1.123 | met |
| tt_1v1_m40 | 216 | 216 | 1.693 | 1.718 | 1.090 | 1.546 | cmp +193 mV, rst +218 mV |
| tt_1v1_125 | 285 | 285 | 1.583 | 1.558 | 1.074 | 1.367 | cmp +83 mV, rst +58 mV |
| ss_0v9_m40 | 1000 | 568 | 1.307 | 1.422 | 0.610 | 1.175 | tpd judged 1000 ps (VDDB not settled between edges, measured 568 ps) |
| ss_0v9_125 | 1000 | 546 | 1.222 | 1.308 | 0.721 | 1.119 | tpd judged 1000 ps (VDDB not settled between edges, measured 546 ps) |
| ss_1v1_m40 | 299 | 299 | 1.745 | 1.786 | 1.064 | 1.594 | cmp +245 mV, rst +286 mV |
| ss_1v1_125 | 341 | 341 | 1.601 | 1.614 | 1.039 | 1.422 | cmp +101 mV, rst +114 mV |
| ff_0v9_m40 | 247 | 247 | 1.368 | 1.401 | 0.867 | 1.259 | met |
| ff_0v9_125 | 347 | 347 | 1.249 | 1.233 | 0.849 | 1.066 | met |
| ff_1v1_m40 | 173 | 173 | 1.708 | 1.665 | 1.095 | 1.509 | cmp +208 mV, rst +165 mV |
| ff_1v1_125 | 244 | 244 | 1.597 | 1.516 | 1.081 | 1.327 | cmp +97 mV, rst +16 mV |
| sf_0v9_m40 | 1000 | 410 | 1.311 | 1.407 | 0.644 | 1.245 | tpd judged 1000 ps (VDDB not settled between edges, measured 410 ps) |
| sf_0v9_125 | 375 | 375 | 1.321 | 1.348 | 0.792 | 1.199 | met |
| sf_1v1_m40 | 208 | 208 | 1.727 | 1.741 | 1.074 | 1.622 | cmp +227 mV, rst +241 mV |
| sf_1v1_125 | 265 | 265 | 1.639 | 1.614 | 1.069 | 1.450 | cmp +139 mV, rst +114 mV |
| fs_0v9_m40 | 534 | 534 | 1.287 | 1.367 | 0.767 | 1.177 | met |
| fs_0v9_125 | 661 | 661 | 1.131 | 1.165 | 0.743 | 0.987 | tpd +61 ps |
| fs_1v1_m40 | 346 | 346 | 1.707 | 1.653 | 1.091 | 1.454 | cmp +207 mV, rst +153 mV |
| fs_1v1_125 | 370 | 370 | 1.513 | 1.464 | 1.066 | 1.260 | cmp +13 mV |

### clr90c6: CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.90 V

| corner | tpd_ps | tpd_measured_ps | peak_cmp_v | peak_rst_v | vddb_edge_v | winner_end_v | misses |
|---|---|---|---|---|---|---|---|
| tt | 303 | 303 | 1.377 | 1.333 | 0.949 | 1.242 | met |
| tt_0v9_m40 | 365 | 365 | 1.302 | 1.361 | 0.804 | 1.243 | met |
| tt_0v9_125 | 465 | 465 | 1.160 | 1.144 | 0.783 | 1.042 | met |
| tt_1v1_m40 | 239 | 239 | 1.551 | 1.479 | 1.083 | 1.378 | cmp +51 mV |
| tt_1v1_125 | 333 | 333 | 1.402 | 1.273 | 1.074 | 1.177 | met |
| ss_0v9_m40 | 1000 | 665 | 1.241 | 1.317 | 0.679 | 1.120 | tpd judged 1000 ps (VDDB not settled between edges, measured 665 ps) |
| ss_0v9_125 | 609 | 609 | 1.148 | 1.196 | 0.721 | 1.060 | tpd +9 ps |
| ss_1v1_m40 | 325 | 325 | 1.600 | 1.565 | 1.051 | 1.458 | cmp +100 mV, rst +64 mV |
| ss_1v1_125 | 394 | 394 | 1.431 | 1.335 | 1.026 | 1.241 | met |
| ff_0v9_m40 | 271 | 271 | 1.286 | 1.293 | 0.861 | 1.196 | met |
| ff_0v9_125 | 400 | 400 | 1.142 | 1.074 | 0.845 | 0.978 | met |
| ff_1v1_m40 | 194 | 194 | 1.524 | 1.395 | 1.090 | 1.300 | cmp +24 mV |
| ff_1v1_125 | 288 | 288 | 1.402 | 1.235 | 1.087 | 1.143 | met |
| sf_0v9_m40 | 1000 | 486 | 1.253 | 1.327 | 0.696 | 1.199 | tpd judged 1000 ps (VDDB not settled between edges, measured 486 ps) |
| sf_0v9_125 | 416 | 416 | 1.231 | 1.242 | 0.787 | 1.138 | met |
| sf_1v1_m40 | 231 | 231 | 1.600 | 1.581 | 1.067 | 1.506 | cmp +100 mV, rst +81 mV |
| sf_1v1_125 | 300 | 300 | 1.462 | 1.359 | 1.056 | 1.276 | met |
| fs_0v9_m40 | 577 | 577 | 1.206 | 1.246 | 0.760 | 1.118 | met |
| fs_0v9_125 | 804 | 804 | 1.058 | 1.036 | 0.750 | 0.914 | tpd +204 ps |
| fs_1v1_m40 | 394 | 394 | 1.497 | 1.356 | 1.085 | 1.233 | met |
| fs_1v1_125 | 459 | 459 | 1.357 | 1.218 | 1.079 | 1.118 | met |

### railb90c70: CB 7.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V)

| corner | tpd_ps | tpd_measured_ps | peak_cmp_v | peak_rst_v | vddb_edge_v | winner_end_v | misses |
|---|---|---|---|---|---|---|---|
| tt | 330 | 330 | 1.382 | 1.542 | 0.801 | 1.320 | rst +42 mV |
| tt_0v9_m40 | 360 | 360 | 1.352 | 1.485 | 0.730 | 1.309 | met |
| tt_0v9_125 | 447 | 447 | 1.242 | 1.344 | 0.712 | 1.146 | met |
| tt_1v1_m40 | 293 | 293 | 1.465 | 1.707 | 0.840 | 1.411 | rst +207 mV |
| tt_1v1_125 | 394 | 394 | 1.357 | 1.551 | 0.814 | 1.265 | rst +51 mV |
| ss_0v9_m40 | 610 | 610 | 1.268 | 1.447 | 0.571 | 1.168 | tpd +10 ps |
| ss_0v9_125 | 1000 | 579 | 1.215 | 1.346 | 0.659 | 1.136 | tpd judged 1000 ps (VDDB not settled between edges, measured 579 ps) |
| ss_1v1_m40 | 1000 | 396 | 1.464 | 1.729 | 0.799 | 1.401 | tpd judged 1000 ps (VDDB not settled between edges, measured 396 ps), rst +229 mV |
| ss_1v1_125 | 1000 | 453 | 1.381 | 1.593 | 0.779 | 1.287 | tpd judged 1000 ps (VDDB not settled between edges, measured 453 ps), rst +93 mV |
| ff_0v9_m40 | 270 | 270 | 1.353 | 1.449 | 0.800 | 1.289 | met |
| ff_0v9_125 | 382 | 382 | 1.223 | 1.301 | 0.761 | 1.103 | met |
| ff_1v1_m40 | 241 | 241 | 1.462 | 1.672 | 0.851 | 1.409 | rst +172 mV |
| ff_1v1_125 | 352 | 352 | 1.344 | 1.514 | 0.825 | 1.241 | rst +14 mV |
| sf_0v9_m40 | 481 | 481 | 1.307 | 1.418 | 0.583 | 1.242 | met |
| sf_0v9_125 | 1000 | 409 | 1.312 | 1.393 | 0.719 | 1.221 | tpd judged 1000 ps (VDDB not settled between edges, measured 409 ps) |
| sf_1v1_m40 | 366 | 366 | 1.480 | 1.641 | 0.801 | 1.413 | rst +141 mV |
| sf_1v1_125 | 1000 | 373 | 1.414 | 1.582 | 0.810 | 1.321 | tpd judged 1000 ps (VDDB not settled between edges, measured 373 ps), rst +82 mV |
| fs_0v9_m40 | 560 | 560 | 1.241 | 1.400 | 0.708 | 1.187 | met |
| fs_0v9_125 | 723 | 723 | 1.088 | 1.219 | 0.651 | 0.996 | tpd +123 ps |
| fs_1v1_m40 | 403 | 403 | 1.411 | 1.670 | 0.841 | 1.350 | rst +170 mV |
| fs_1v1_125 | 501 | 501 | 1.274 | 1.474 | 0.804 | 1.180 | met |

## Energy at tt

The study deck lib/hodal/study/energy.sp runs 24 cycles at 500 MS/s with +1 mV and -1 mV in turn about
zero (no threshold search) and counts the last 16. It integrates V I at AVDD and adds VDD times the charge
that the CK pin draws from each rise to the fall that follows (what returns on the falling edge is no
credit). The ladder tap's share (bench source through 20 kOhm into the p-well islands) is printed too and
is below 0.01 fJ in magnitude. In the rail variants AVDD also pays this slice's share of the regulator's pass current,
since the model draws it from AVDD and returns the six other slices' share there. The regulator's own
quiescent current is not in the figure. Each 10 uA of it adds 10 uA x 1.0 V x 2 ns / 7 = 2.9 fJ a slice.

| variant | energy_fj | AVDD fJ | CK fJ | CK charge fC |
|---|---|---|---|---|
| plain50 (today's sizes) | 269.2 | 202.9 | 66.4 | 66.4 |
| plain50q | 365.0 | 242.2 | 122.8 | 122.8 |
| plain60 | 280.2 | 214.2 | 66.1 | 66.1 |
| plain60q | 376.9 | 254.4 | 122.5 | 122.5 |
| clr90c6 | 286.4 | 220.0 | 66.5 | 66.5 |
| clr90c6q | 384.0 | 261.0 | 123.0 | 123.0 |
| railb90c70 | 264.4 | 198.2 | 66.2 | 66.2 |
| railb90c70q | 363.0 | 240.6 | 122.5 | 122.5 |

Hand check of the CK charge. CK drives the gates of MT (16 x 1/0.15 nfet_01v8_lvt), MR1..MR4 (16 x 1/0.35
pfet_01v8_lvt) and MB1N and MB1P (6 or 24 fingers each). From the kit's models (toxe 4.148 and 4.23 nm,
lint, wint and dlc of the 1 um bins, cgso and cgdo 0.259 and 0.100 fF/um, vth0 0.270 and -0.285 V), a
finger's gate charge is Cox W L (VDD - |Vth0|) plus both overlaps at VDD: 1.22 fC for the nMOS and 2.21 fC
for the pMOS. Adding the Miller charge of the overlaps on the nodes that fall while CK rises (TAIL by about
0.4 V, AOP and AON by VDD, CKB by VDD) gives 21.1 fC for MT, 36.1 fC for MR1..MR4 and 22.6 fC for six
MB1 pairs, 79.8 fC in all, and 147.7 fC with 24 pairs. The deck gives 66.4 and 122.8 fC, 17% below the
hand figure in both cases, inside the 20% asked. The quick fix alone adds 56 fC, 56 fJ at 1.0 V, and
about 40 fJ more at AVDD (CKB's larger load). Every variant is above the energy row's 200 fJ, today's sizes
included.

## Verdict

No candidate meets both rows at all 21 corners.

- Plain boost (plain60q). tpd is met at all 21 corners (worst 570 ps at fs_0v9_125), but the peak is missed
  at tt and all ten 1.1 V corners in both phases, by up to 278 mV (comparison) and 326 mV (reset) at
  ss_1v1_m40. No CB of the sweep meets both. CB 4.0 um still gives 1.549 / 1.665 V at ss_1v1_m40, and
  at 5.5 um and below fs_0v9_125 misses tpd (606 ps at 5.5 um). With today's driver (plain60) ss_0v9_m40, ss_0v9_125 and sf_0v9_m40
  are judged 1000 ps because VDDB does not settle (vddb_edge_v 0.61 to 0.72 V), and fs_0v9_125 takes 661 ps.
- Clamp on VRB (clr90c6q). It lowers the 1.1 V comparison peaks by 0.12 to 0.24 V against plain60q and the reset
  peaks with them, but not enough. Five corners, all the 1.1 V ones at -40 C, stay above 1.5 V in the
  comparison phase (up to 1.616 V at ss_1v1_m40) and three in the reset phase (up to 1.618 V at sf_1v1_m40), and it takes
  the boost that fs_0v9_125 needs (743 ps). VRB 0.85 to 1.0 V and MCLR 8 or 16 fingers move the same trade
  along one line. The pMOS threshold spread puts the weakest clamp at the highest peak and the strongest
  at the slowest decision, so this clamp cannot separate the corners. With today's driver (clr90c6) it misses
  tpd at four 0.9 V corners (no settled VDDB at ss_0v9_m40 and sf_0v9_m40, 609 ps at ss_0v9_125, 804 ps at
  fs_0v9_125) and the peak at four corners in the comparison phase and two in the reset phase.
- Regulated rail (railb90c70q). It separates the supplies in the comparison phase: tpd is met at all 21
  corners (worst 596 ps at fs_0v9_125) and peak_cmp_v at all 21 (worst 1.494 V at sf_1v1_m40, against
  1.778 V for the plain boost at ss_1v1_m40). It misses the reset-phase peak at 14 corners, by up to
  264 mV (fs_1v1_m40), all from the CKB kick into BST described above, which the new reset order and driver
  must remove. Its margins are thin (4 ps and 6 mV) and depend on the regulator model. With 30 Ohm in
  place of 100 Ohm, the same sizes gave 552 ps at fs_0v9_125 and 1.506 V at sf_1v1_m40, and CB 6.5 um gave
  567 ps and 1.483 V there (six corners run). With today's driver (railb90c70) it misses tpd at seven
  corners. VDDB does not settle at ss_0v9_125, ss_1v1_m40, ss_1v1_125, sf_0v9_125 and sf_1v1_125, and
  ss_0v9_m40 and fs_0v9_125 take 610 and 723 ps.

Of the three, only the regulated rail holds the comparison-phase peak and tpd together. It also has the
least energy of the three at either driver (363.0 fJ with the quick fix). It meets both rows only if the
reset-phase peak is removed by the new driver, and that was not run here.

## Not run

- The candidates on the extracted netlists, and any layout: MCLR has no place in the floorplan, and the
  VDDR and VRB pins exist only in the study's netlist edits.
- The replica stack from VDDB to AVSS (the second form of candidate 2).
- The rail with the new reset order and driver of the other work, and the rail at 21 corners with 30 Ohm.
- tpd at VCM 0.7 and 0.9 V, and the energy at other corners.
