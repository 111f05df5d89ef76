magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 1234 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 164 70 194 154
rect 248 70 278 154
rect 332 70 362 154
rect 404 70 434 154
rect 592 70 622 154
rect 664 70 1032 154
rect 1086 70 1116 154
<< scpmoshvt >>
rect 592 650 622 734
rect 664 650 864 734
rect 1086 566 1116 734
rect 80 438 110 742
rect 164 438 194 742
rect 248 438 278 742
<< ndiff >>
rect 28 129 80 154
rect 28 95 36 129
rect 70 95 80 129
rect 28 70 80 95
rect 110 129 164 154
rect 110 95 120 129
rect 154 95 164 129
rect 110 70 164 95
rect 194 129 248 154
rect 194 95 204 129
rect 238 95 248 129
rect 194 70 248 95
rect 278 129 332 154
rect 278 95 288 129
rect 322 95 332 129
rect 278 70 332 95
rect 362 70 404 154
rect 434 129 486 154
rect 434 95 444 129
rect 478 95 486 129
rect 434 70 486 95
rect 540 129 592 154
rect 540 95 548 129
rect 582 95 592 129
rect 540 70 592 95
rect 622 70 664 154
rect 1032 129 1086 154
rect 1032 95 1042 129
rect 1076 95 1086 129
rect 1032 70 1086 95
rect 1116 129 1168 154
rect 1116 95 1126 129
rect 1160 95 1168 129
rect 1116 70 1168 95
<< pdiff >>
rect 540 709 592 734
rect 540 675 548 709
rect 582 675 592 709
rect 540 650 592 675
rect 622 650 664 734
rect 864 709 1086 734
rect 864 675 1042 709
rect 1076 675 1086 709
rect 864 650 1086 675
rect 1032 566 1086 650
rect 1116 709 1168 734
rect 1116 675 1126 709
rect 1160 675 1168 709
rect 1116 625 1168 675
rect 1116 591 1126 625
rect 1160 591 1168 625
rect 1116 566 1168 591
rect 28 438 80 591
rect 28 591 36 625
rect 70 591 80 625
rect 28 625 80 675
rect 28 675 36 709
rect 70 675 80 709
rect 28 709 80 742
rect 110 438 164 742
rect 194 438 248 742
rect 278 438 330 591
rect 278 591 288 625
rect 322 591 330 625
rect 278 625 330 675
rect 278 675 288 709
rect 322 675 330 709
rect 278 709 330 742
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 204 95 238 129
rect 288 95 322 129
rect 444 95 478 129
rect 548 95 582 129
rect 1042 95 1076 129
rect 1126 95 1160 129
<< pdiffc >>
rect 36 675 70 709
rect 36 591 70 625
rect 288 675 322 709
rect 548 675 582 709
rect 1042 675 1076 709
rect 288 591 322 625
rect 1126 675 1160 709
rect 1126 591 1160 625
<< poly >>
rect 592 734 622 760
rect 664 734 864 760
rect 1086 734 1116 760
rect 404 180 450 210
rect 592 366 622 650
rect 664 624 864 650
rect 592 350 682 366
rect 592 316 638 350
rect 672 316 682 350
rect 592 300 682 316
rect 404 154 434 180
rect 592 154 622 300
rect 740 276 770 624
rect 820 502 874 518
rect 820 468 830 502
rect 864 468 874 502
rect 820 452 874 468
rect 722 266 788 276
rect 722 232 738 266
rect 772 232 788 266
rect 722 222 788 232
rect 832 180 862 452
rect 1086 434 1116 566
rect 1032 418 1116 434
rect 1032 384 1042 418
rect 1076 384 1116 418
rect 1032 368 1116 384
rect 664 154 1032 180
rect 1086 154 1116 368
rect 80 44 110 70
rect 164 44 194 70
rect 248 44 278 70
rect 332 44 362 70
rect 404 44 434 70
rect 592 44 622 70
rect 664 44 1032 70
rect 1086 44 1116 70
rect 80 154 110 231
rect 66 231 120 247
rect 66 247 76 281
rect 110 247 120 281
rect 66 281 120 297
rect 80 297 110 438
rect 164 154 194 341
rect 152 341 206 357
rect 152 357 162 391
rect 196 357 206 391
rect 152 391 206 407
rect 164 407 194 438
rect 248 154 278 231
rect 236 231 290 247
rect 236 247 246 281
rect 280 247 290 281
rect 236 281 290 297
rect 248 297 278 438
rect 332 154 362 341
rect 320 341 374 357
rect 320 357 330 391
rect 364 357 374 391
rect 320 391 374 407
rect 420 210 450 449
rect 406 449 460 465
rect 406 465 416 499
rect 450 465 460 499
rect 406 499 460 515
rect 80 742 110 768
rect 164 742 194 768
rect 248 742 278 768
<< polycont >>
rect 638 316 672 350
rect 830 468 864 502
rect 738 232 772 266
rect 1042 384 1076 418
rect 76 247 110 281
rect 162 357 196 391
rect 246 247 280 281
rect 330 357 364 391
rect 416 465 450 499
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 36 709 70 799
rect 36 625 70 675
rect 36 575 70 591
rect 288 709 322 725
rect 548 709 582 725
rect 322 675 548 709
rect 288 625 322 675
rect 288 575 322 591
rect 548 418 582 675
rect 830 502 864 799
rect 1042 709 1076 799
rect 1042 575 1076 675
rect 1126 709 1167 725
rect 1160 675 1167 709
rect 1126 625 1167 675
rect 1160 591 1167 625
rect 830 452 864 468
rect 548 384 1042 418
rect 1076 384 1092 418
rect 548 213 582 384
rect 1126 350 1167 591
rect 622 316 638 350
rect 672 316 1167 350
rect 36 179 238 213
rect 36 129 70 179
rect 36 79 70 95
rect 120 129 154 145
rect 120 17 154 95
rect 204 129 238 179
rect 204 79 238 95
rect 288 179 582 213
rect 288 129 322 179
rect 288 79 322 95
rect 444 129 478 145
rect 444 17 478 95
rect 548 129 582 179
rect 548 79 582 95
rect 738 266 772 282
rect 738 17 772 232
rect 1042 129 1076 145
rect 1042 17 1076 95
rect 1126 129 1167 316
rect 1160 95 1167 129
rect 1126 79 1167 95
rect 60 247 126 281
rect 76 281 110 465
rect 76 465 466 499
rect 397 425 431 465
rect 213 247 296 323
rect 146 357 380 391
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 765 799 799 833
rect 857 799 891 833
rect 949 799 983 833
rect 1041 799 1075 833
rect 1133 799 1167 833
<< metal1 >>
rect 0 17 1196 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
rect 0 833 1196 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 857 833
rect 891 799 949 833
rect 983 799 1041 833
rect 1075 799 1133 833
rect 1167 799 1196 833
rect 0 768 1196 799
<< labels >>
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 213 357 247 391 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 397 425 431 459 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel metal1 s 0 -48 1196 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 1196 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 O
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1196 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 1196 778
string MASKHINTS_NSDM 0 38 1196 380
string MASKHINTS_PSDM 0 380 1196 778
<< end >>
