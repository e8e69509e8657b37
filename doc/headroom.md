# Headroom of the core and splitter

The core's translinear loop and its IB feed share a stack of about 1.34 V at ss_cold,
so every saturated device of lusca_core and lusca_split is held to at least 50 mV of
VDS − Vdsat over the input range at the crossings where headroom is tightest. The table
gives that margin in mV for each device (the first finger of a device drawn as several).

## Running it

`make headroom` writes benches/headroom.sp from the cell files with benches/headroom_deck.py
and runs it with plain ngspice at ss_cold, fs_cold, sf_cold and ff_hot. The deck takes both
cells from their schematics, drives IBC and IBS from 5 µA sinks, holds SUM at 0.95 V and
sets IIN to −10, 0 and +10 µA. The run takes a few seconds and prints one `margin` line per
device and input. Rerun it after you change a device of either cell, and update the table.

## Margins

The figures below are from `make headroom` on the schematics of cells/lusca_core.spice and
cells/lusca_split.spice as committed with this file.

| block | device | ss_cold −10 | 0 | +10 | fs_cold −10 | 0 | +10 | sf_cold −10 | 0 | +10 | ff_hot −10 | 0 | +10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| core | XM1 | 190 | 190 | 190 | 177 | 177 | 177 | 220 | 220 | 220 | 199 | 199 | 199 |
| core | XM2 | 114 | 114 | 114 | 108 | 108 | 108 | 167 | 167 | 167 | 141 | 141 | 141 |
| core | XM3 | 219 | 190 | 162 | 205 | 177 | 149 | 247 | 220 | 192 | 241 | 199 | 161 |
| core | XM4 | 134 | 110 | 82 | 129 | 105 | 77 | 187 | 164 | 135 | 163 | 138 | 108 |
| core | XM5 | 225 | 195 | 165 | 211 | 182 | 152 | 255 | 226 | 197 | 252 | 208 | 168 |
| core | XN1 | 170 | 170 | 170 | 193 | 193 | 193 | 94 | 94 | 94 | 23 | 23 | 23 |
| core | XN3 | 163 | 170 | 169 | 185 | 193 | 192 | 86 | 94 | 92 | 11 | 23 | 22 |
| core | XN5 | 536 | 447 | 349 | 551 | 464 | 367 | 507 | 421 | 325 | 466 | 366 | 252 |
| core | XN2 | 256 | 256 | 256 | 272 | 272 | 272 | 155 | 155 | 155 | 84 | 84 | 84 |
| core | XN6 | 197 | 197 | 197 | 230 | 230 | 230 | 103 | 103 | 103 | 48 | 48 | 48 |
| core | XP0 | 115 | 115 | 115 | 110 | 110 | 110 | 112 | 112 | 112 | 130 | 130 | 130 |
| core | XPF | 112 | 112 | 112 | 107 | 107 | 107 | 110 | 110 | 110 | 129 | 129 | 129 |
| core | XPK1 | 114 | 114 | 114 | 109 | 109 | 109 | 111 | 111 | 111 | 130 | 130 | 130 |
| core | XPK2 | 113 | 113 | 113 | 108 | 108 | 108 | 111 | 111 | 111 | 129 | 129 | 129 |
| core | XC0 | 872 | 872 | 872 | 830 | 830 | 830 | 902 | 902 | 902 | 671 | 671 | 671 |
| core | XCF | 63 | 63 | 63 | 57 | 57 | 57 | 168 | 168 | 168 | 329 | 329 | 329 |
| core | XCK1 | 451 | 451 | 451 | 457 | 457 | 457 | 454 | 454 | 454 | 581 | 581 | 581 |
| core | XCK2 | 124 | 124 | 124 | 99 | 99 | 99 | 221 | 221 | 221 | 366 | 366 | 366 |
| core | XPB | 807 | 807 | 807 | 798 | 798 | 798 | 864 | 864 | 864 | 1044 | 1044 | 1044 |
| core | XNB | 610 | 610 | 610 | 623 | 623 | 623 | 557 | 557 | 557 | 502 | 502 | 502 |
| core | XNS | 129 | 129 | 129 | 195 | 195 | 195 | 105 | 105 | 105 | 397 | 397 | 397 |
| core | XPD | 1059 | 1059 | 1059 | 1004 | 1004 | 1004 | 1093 | 1093 | 1093 | 905 | 905 | 905 |
| splitter | XP0 | 277 | 277 | 277 | 288 | 288 | 288 | 246 | 246 | 246 | 317 | 317 | 317 |
| splitter | XC0 | 647 | 647 | 647 | 590 | 590 | 590 | 711 | 711 | 711 | 431 | 431 | 431 |
| splitter | XPX | 276 | 276 | 275 | 288 | 287 | 286 | 246 | 245 | 244 | 320 | 319 | 318 |
| splitter | XCX | 594 | 497 | 399 | 581 | 484 | 388 | 680 | 585 | 489 | 791 | 676 | 560 |
| splitter | XPD | 276 | 276 | 275 | 288 | 287 | 287 | 246 | 245 | 245 | 320 | 319 | 319 |
| splitter | XCD | 596 | 526 | 480 | 584 | 516 | 470 | 687 | 619 | 574 | 796 | 718 | 666 |
| splitter | XPR | 276 | 276 | 276 | 287 | 287 | 287 | 245 | 245 | 245 | 319 | 319 | 319 |
| splitter | XCR | 501 | 501 | 501 | 483 | 483 | 483 | 584 | 584 | 584 | 691 | 691 | 691 |
| splitter | XPG | 595 | 595 | 595 | 600 | 600 | 600 | 684 | 684 | 684 | 841 | 841 | 841 |
| splitter | XNG | 637 | 637 | 637 | 655 | 655 | 655 | 570 | 570 | 570 | 518 | 518 | 518 |
| splitter | XPQ | 922 | 922 | 922 | 912 | 912 | 912 | 968 | 968 | 968 | 1163 | 1163 | 1163 |
| splitter | XNQ | 568 | 568 | 568 | 580 | 580 | 580 | 523 | 523 | 523 | 463 | 463 | 463 |
| splitter | XNP | 70 | 70 | 70 | 157 | 157 | 157 | 58 | 58 | 58 | 338 | 338 | 338 |
| splitter | XPP | 1047 | 1047 | 1047 | 980 | 980 | 980 | 1085 | 1085 | 1085 | 902 | 902 | 902 |
| splitter | XRC | 340 | 340 | 340 | 368 | 368 | 368 | 311 | 311 | 311 | 223 | 223 | 223 |
| splitter | XRS | 132 | 132 | 132 | 118 | 118 | 118 | 119 | 119 | 119 | 124 | 124 | 124 |
| splitter | XSK | 105 | 132 | 176 | 92 | 118 | 162 | 92 | 119 | 162 | 94 | 124 | 174 |
| splitter | XGX | 254 | 344 | 425 | 278 | 367 | 447 | 221 | 310 | 388 | 131 | 239 | 336 |
| splitter | XGD | 252 | 315 | 344 | 275 | 336 | 364 | 214 | 275 | 303 | 126 | 196 | 229 |
| splitter | XND | 474 | 497 | 510 | 482 | 505 | 517 | 422 | 444 | 457 | 364 | 387 | 398 |

## Devices short of the margin

Every margin is at least 50 mV except three diode-connected natives at ff_hot. XN3 is
39 mV short at −10 µA, XN1 is 27 mV short and XN6 is 2 mV short. Each runs at VDS = VGS
and is matched by a partner at the same current (XN3 by XN5, XN1 by XN3, XN6 by XN2), so
the shortfall only moves D3, D1 and D2 by a few millivolts. The zero-input and square-law
figures already include that.
