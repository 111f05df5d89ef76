magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 1142 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 164 70 194 154
rect 248 70 278 154
rect 332 70 362 154
rect 404 70 434 154
rect 592 70 622 154
rect 664 70 940 154
rect 994 70 1024 154
<< scpmoshvt >>
rect 80 482 110 734
rect 164 482 194 734
rect 248 482 278 734
rect 592 650 622 734
rect 664 650 864 734
rect 994 566 1024 734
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
rect 940 129 994 154
rect 940 95 950 129
rect 984 95 994 129
rect 940 70 994 95
rect 1024 129 1076 154
rect 1024 95 1034 129
rect 1068 95 1076 129
rect 1024 70 1076 95
<< pdiff >>
rect 28 709 80 734
rect 28 675 36 709
rect 70 675 80 709
rect 28 625 80 675
rect 28 591 36 625
rect 70 591 80 625
rect 28 482 80 591
rect 110 482 164 734
rect 194 482 248 734
rect 278 709 330 734
rect 278 675 288 709
rect 322 675 330 709
rect 278 625 330 675
rect 540 709 592 734
rect 540 675 548 709
rect 582 675 592 709
rect 540 650 592 675
rect 622 650 664 734
rect 864 709 994 734
rect 864 675 950 709
rect 984 675 994 709
rect 864 650 994 675
rect 278 591 288 625
rect 322 591 330 625
rect 278 482 330 591
rect 940 566 994 650
rect 1024 709 1076 734
rect 1024 675 1034 709
rect 1068 675 1076 709
rect 1024 625 1076 675
rect 1024 591 1034 625
rect 1068 591 1076 625
rect 1024 566 1076 591
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 204 95 238 129
rect 288 95 322 129
rect 444 95 478 129
rect 548 95 582 129
rect 950 95 984 129
rect 1034 95 1068 129
<< pdiffc >>
rect 36 675 70 709
rect 36 591 70 625
rect 288 675 322 709
rect 548 675 582 709
rect 950 675 984 709
rect 288 591 322 625
rect 1034 675 1068 709
rect 1034 591 1068 625
<< poly >>
rect 80 734 110 760
rect 164 734 194 760
rect 248 734 278 760
rect 592 734 622 760
rect 664 734 864 760
rect 994 734 1024 760
rect 406 491 460 507
rect 80 435 110 482
rect 66 419 120 435
rect 66 385 76 419
rect 110 385 120 419
rect 66 369 120 385
rect 80 154 110 369
rect 164 339 194 482
rect 248 435 278 482
rect 406 457 416 491
rect 450 457 460 491
rect 406 441 460 457
rect 236 419 290 435
rect 236 385 246 419
rect 280 385 290 419
rect 236 369 290 385
rect 152 323 206 339
rect 152 289 162 323
rect 196 289 206 323
rect 152 273 206 289
rect 164 154 194 273
rect 248 154 278 369
rect 320 323 374 339
rect 320 289 330 323
rect 364 289 374 323
rect 320 273 374 289
rect 332 154 362 273
rect 420 210 450 441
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
rect 994 434 1024 566
rect 940 418 1024 434
rect 940 384 950 418
rect 984 384 1024 418
rect 940 368 1024 384
rect 664 154 940 180
rect 994 154 1024 368
rect 80 44 110 70
rect 164 44 194 70
rect 248 44 278 70
rect 332 44 362 70
rect 404 44 434 70
rect 592 44 622 70
rect 664 44 940 70
rect 994 44 1024 70
<< polycont >>
rect 76 385 110 419
rect 416 457 450 491
rect 246 385 280 419
rect 162 289 196 323
rect 330 289 364 323
rect 638 316 672 350
rect 830 468 864 502
rect 738 232 772 266
rect 950 384 984 418
<< locali >>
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
rect 1075 799 1104 833
rect 36 709 70 799
rect 36 625 70 675
rect 36 575 70 591
rect 288 709 322 725
rect 548 709 582 725
rect 322 675 548 709
rect 288 625 322 675
rect 288 575 322 591
rect 76 457 416 491
rect 450 457 466 491
rect 76 419 110 457
rect 397 425 431 457
rect 76 369 110 385
rect 213 385 246 419
rect 280 385 296 419
rect 548 418 582 675
rect 830 502 864 799
rect 950 709 984 799
rect 950 575 984 675
rect 1034 709 1075 725
rect 1068 675 1075 709
rect 1034 625 1075 675
rect 1068 591 1075 625
rect 830 452 864 468
rect 213 357 247 385
rect 548 384 950 418
rect 984 384 1000 418
rect 146 289 162 323
rect 196 289 330 323
rect 364 289 380 323
rect 548 213 582 384
rect 1034 350 1075 591
rect 622 316 638 350
rect 672 316 1075 350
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
rect 950 129 984 145
rect 950 17 984 95
rect 1034 129 1075 316
rect 1068 95 1075 129
rect 1034 79 1075 95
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
rect 1075 -17 1104 17
<< viali >>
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
<< metal1 >>
rect 0 833 1104 864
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
rect 1075 799 1104 833
rect 0 768 1104 799
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel locali s 213 357 247 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 397 425 431 459 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel metal1 s 0 -48 1104 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 1104 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 1041 221 1075 255 0 FreeSans 200 0 0 0 O
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 1104 778
string MASKHINTS_NSDM 0 38 1104 380
string MASKHINTS_PSDM 0 380 1104 778
<< end >>
