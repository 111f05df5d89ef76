magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 866 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 164 70 520 154
rect 562 70 592 154
rect 646 70 676 154
rect 718 70 748 154
<< scpmoshvt >>
rect 80 566 110 734
rect 309 650 509 734
rect 551 650 581 734
rect 646 502 676 742
rect 718 502 748 742
<< ndiff >>
rect 28 70 80 95
rect 110 70 164 95
rect 520 70 562 154
rect 592 70 646 95
rect 676 70 718 154
rect 748 70 800 95
rect 28 95 36 129
rect 70 95 80 129
rect 110 95 120 129
rect 154 95 164 129
rect 592 95 602 129
rect 636 95 646 129
rect 748 95 758 129
rect 792 95 800 129
rect 28 129 80 154
rect 110 129 164 154
rect 592 129 646 154
rect 748 129 800 154
<< pdiff >>
rect 28 566 80 591
rect 110 566 164 591
rect 28 591 36 625
rect 70 591 80 625
rect 110 591 120 625
rect 154 591 164 625
rect 748 591 758 625
rect 792 591 800 625
rect 28 625 80 675
rect 110 625 164 650
rect 748 625 800 675
rect 110 650 309 675
rect 509 650 551 734
rect 581 650 646 675
rect 28 675 36 709
rect 70 675 80 709
rect 110 675 120 709
rect 154 675 220 709
rect 254 675 309 709
rect 581 675 602 709
rect 636 675 646 709
rect 748 675 758 709
rect 792 675 800 709
rect 28 709 80 734
rect 110 709 309 734
rect 581 709 646 734
rect 596 502 646 650
rect 596 734 646 742
rect 676 502 718 742
rect 748 502 800 591
rect 748 709 800 742
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 602 95 636 129
rect 758 95 792 129
<< pdiffc >>
rect 36 591 70 625
rect 120 591 154 625
rect 758 591 792 625
rect 36 675 70 709
rect 120 675 154 709
rect 220 675 254 709
rect 602 675 636 709
rect 758 675 792 709
<< poly >>
rect 80 44 110 70
rect 164 44 520 70
rect 562 44 592 70
rect 646 44 676 70
rect 718 44 748 70
rect 80 154 110 352
rect 164 154 520 180
rect 562 154 592 284
rect 646 154 676 273
rect 718 154 748 201
rect 222 180 252 420
rect 718 201 790 231
rect 382 222 448 232
rect 760 231 790 381
rect 382 232 398 266
rect 432 232 448 266
rect 382 266 448 276
rect 646 273 714 289
rect 400 276 430 624
rect 508 284 592 300
rect 646 289 670 323
rect 704 289 714 323
rect 508 300 518 334
rect 552 300 592 334
rect 646 323 714 339
rect 508 334 592 350
rect 80 352 164 368
rect 80 368 120 402
rect 154 368 164 402
rect 80 402 164 418
rect 80 418 110 566
rect 210 420 264 436
rect 210 436 220 470
rect 254 436 264 470
rect 210 470 264 486
rect 309 624 509 650
rect 80 734 110 760
rect 309 734 509 760
rect 551 734 581 760
rect 646 339 676 502
rect 646 742 676 768
rect 718 742 748 768
rect 736 381 790 397
rect 736 397 746 431
rect 780 397 790 431
rect 718 431 790 461
rect 718 461 748 502
rect 562 350 592 440
rect 551 440 592 470
rect 551 470 581 650
<< polycont >>
rect 398 232 432 266
rect 670 289 704 323
rect 518 300 552 334
rect 120 368 154 402
rect 220 436 254 470
rect 746 397 780 431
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
rect 799 799 828 833
rect 120 575 154 799
rect 220 470 254 799
rect 758 575 792 799
rect 29 79 70 725
rect 602 79 636 725
rect 104 368 602 402
rect 204 436 270 470
rect 70 300 568 334
rect 670 273 707 339
rect 382 232 448 266
rect 398 17 432 232
rect 120 17 154 145
rect 758 17 792 145
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 746 381 799 459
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
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 833 828 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 765 833
rect 799 799 828 833
rect 0 768 828 799
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali s 673 289 707 323 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 765 425 799 459 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel metal1 s 0 -48 828 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 768 828 864 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 O
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 828 778
string MASKHINTS_NSDM 0 38 828 380
string MASKHINTS_PSDM 0 380 828 778
<< end >>
