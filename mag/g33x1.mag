magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 1050 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 164 70 564 154
rect 606 70 636 154
rect 701 70 731 154
rect 800 70 830 154
rect 884 70 914 154
<< scpmoshvt >>
rect 80 566 110 734
rect 364 650 564 734
rect 606 650 636 734
rect 701 418 731 742
rect 800 418 830 742
rect 884 418 914 742
<< ndiff >>
rect 28 70 80 95
rect 110 70 164 95
rect 564 70 606 154
rect 636 70 701 95
rect 731 70 800 154
rect 830 70 884 154
rect 914 70 966 95
rect 28 95 36 129
rect 70 95 80 129
rect 110 95 120 129
rect 154 95 164 129
rect 636 95 646 129
rect 680 95 701 129
rect 914 95 924 129
rect 958 95 966 129
rect 28 129 80 154
rect 110 129 164 154
rect 636 129 701 154
rect 914 129 966 154
<< pdiff >>
rect 28 566 80 591
rect 110 566 164 591
rect 28 591 36 625
rect 70 591 80 625
rect 110 591 120 625
rect 154 591 164 625
rect 28 625 80 675
rect 110 625 164 650
rect 110 650 364 675
rect 564 650 606 734
rect 636 650 701 675
rect 28 675 36 709
rect 70 675 80 709
rect 110 675 120 709
rect 154 675 220 709
rect 254 675 364 709
rect 636 675 646 709
rect 680 675 701 709
rect 28 709 80 734
rect 110 709 364 734
rect 636 709 701 734
rect 651 418 701 650
rect 651 734 701 742
rect 731 418 800 742
rect 830 418 884 742
rect 914 418 966 507
rect 914 507 924 541
rect 958 507 966 541
rect 914 541 966 591
rect 914 591 924 625
rect 958 591 966 625
rect 914 625 966 675
rect 914 675 924 709
rect 958 675 966 709
rect 914 709 966 742
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 646 95 680 129
rect 924 95 958 129
<< pdiffc >>
rect 36 591 70 625
rect 120 591 154 625
rect 924 591 958 625
rect 36 675 70 709
rect 120 675 154 709
rect 220 675 254 709
rect 646 675 680 709
rect 924 675 958 709
rect 924 507 958 541
<< poly >>
rect 80 44 110 70
rect 164 44 564 70
rect 606 44 636 70
rect 701 44 731 70
rect 800 44 830 70
rect 884 44 914 70
rect 80 154 110 352
rect 164 154 564 180
rect 606 154 636 284
rect 222 180 252 420
rect 422 222 488 232
rect 422 232 438 266
rect 472 232 488 266
rect 422 266 488 276
rect 440 276 470 624
rect 552 284 636 300
rect 552 300 562 334
rect 596 300 636 334
rect 552 334 636 350
rect 606 350 636 650
rect 80 352 164 368
rect 80 368 120 402
rect 154 368 164 402
rect 80 402 164 418
rect 80 418 110 566
rect 210 420 264 436
rect 210 436 220 470
rect 254 436 264 470
rect 210 470 264 486
rect 364 624 564 650
rect 80 734 110 760
rect 364 734 564 760
rect 606 734 636 760
rect 701 154 731 194
rect 701 194 758 210
rect 701 210 714 244
rect 748 210 758 244
rect 701 244 758 260
rect 701 260 731 418
rect 800 154 830 314
rect 788 314 842 330
rect 788 330 798 364
rect 832 330 842 364
rect 788 364 842 380
rect 800 380 830 418
rect 884 154 914 194
rect 872 194 926 210
rect 872 210 882 244
rect 916 210 926 244
rect 872 244 926 260
rect 884 260 914 418
rect 701 742 731 768
rect 800 742 830 768
rect 884 742 914 768
<< polycont >>
rect 438 232 472 266
rect 562 300 596 334
rect 120 368 154 402
rect 220 436 254 470
rect 714 210 748 244
rect 882 210 916 244
rect 798 330 832 364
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
rect 983 799 1012 833
rect 120 575 154 799
rect 220 470 254 799
rect 29 79 70 725
rect 646 79 680 725
rect 104 368 646 402
rect 204 436 270 470
rect 70 300 612 334
rect 422 232 488 266
rect 438 17 472 232
rect 120 17 154 145
rect 924 17 958 145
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
rect 983 -17 1012 17
rect 924 491 958 799
rect 714 194 799 260
rect 798 314 891 391
rect 882 194 983 260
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
<< metal1 >>
rect 0 833 1012 864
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
rect 983 799 1012 833
rect 0 768 1012 799
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali s 765 221 799 255 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 857 357 891 391 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel metal1 s 0 -48 1012 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 1012 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 O
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 1012 778
string MASKHINTS_NSDM 0 38 1012 380
string MASKHINTS_PSDM 0 380 1012 778
<< end >>
