magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 1050 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 83 70 113 154
rect 169 70 199 154
rect 241 70 641 154
rect 697 70 727 154
rect 783 70 813 154
rect 869 70 899 154
<< scpmoshvt >>
rect 83 650 113 734
rect 169 650 199 734
rect 429 650 629 734
rect 697 534 727 734
rect 783 534 813 734
rect 869 534 899 734
<< ndiff >>
rect 30 129 83 154
rect 30 95 38 129
rect 72 95 83 129
rect 30 70 83 95
rect 113 129 169 154
rect 113 95 124 129
rect 158 95 169 129
rect 113 70 169 95
rect 199 70 241 154
rect 641 129 697 154
rect 641 95 652 129
rect 686 95 697 129
rect 641 70 697 95
rect 727 70 783 154
rect 813 70 869 154
rect 899 129 952 154
rect 899 95 910 129
rect 944 95 952 129
rect 899 70 952 95
<< pdiff >>
rect 30 709 83 734
rect 30 675 38 709
rect 72 675 83 709
rect 30 650 83 675
rect 113 709 169 734
rect 113 675 124 709
rect 158 675 169 709
rect 113 650 169 675
rect 199 650 429 734
rect 629 709 697 734
rect 629 675 652 709
rect 686 675 697 709
rect 629 650 697 675
rect 644 534 697 650
rect 727 534 783 734
rect 813 534 869 734
rect 899 709 952 734
rect 899 675 910 709
rect 944 675 952 709
rect 899 534 952 675
<< ndiffc >>
rect 38 95 72 129
rect 124 95 158 129
rect 652 95 686 129
rect 910 95 944 129
<< pdiffc >>
rect 38 675 72 709
rect 124 675 158 709
rect 652 675 686 709
rect 910 675 944 709
<< poly >>
rect 83 734 113 760
rect 169 734 199 760
rect 429 734 629 760
rect 697 734 727 760
rect 783 734 813 760
rect 869 734 899 760
rect 83 543 113 650
rect 71 527 125 543
rect 71 493 81 527
rect 115 493 125 527
rect 71 477 125 493
rect 83 154 113 477
rect 169 288 199 650
rect 429 624 629 650
rect 520 594 574 624
rect 520 560 530 594
rect 564 560 574 594
rect 520 544 574 560
rect 157 272 211 288
rect 157 238 167 272
rect 201 238 211 272
rect 697 271 727 534
rect 783 407 813 534
rect 771 391 825 407
rect 771 357 781 391
rect 815 357 825 391
rect 771 341 825 357
rect 157 222 211 238
rect 290 255 344 271
rect 169 154 199 222
rect 290 221 300 255
rect 334 221 344 255
rect 290 180 344 221
rect 685 255 739 271
rect 685 221 695 255
rect 729 221 739 255
rect 685 205 739 221
rect 241 154 641 180
rect 697 154 727 205
rect 783 154 813 341
rect 869 271 899 534
rect 857 255 911 271
rect 857 221 867 255
rect 901 221 911 255
rect 857 205 911 221
rect 869 154 899 205
rect 83 44 113 70
rect 169 44 199 70
rect 241 44 641 70
rect 697 44 727 70
rect 783 44 813 70
rect 869 44 899 70
<< polycont >>
rect 81 493 115 527
rect 530 560 564 594
rect 167 238 201 272
rect 781 357 815 391
rect 300 221 334 255
rect 695 221 729 255
rect 867 221 901 255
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
rect 38 709 72 725
rect 38 654 72 675
rect 124 709 158 799
rect 124 659 158 675
rect 38 610 72 620
rect 65 493 81 527
rect 115 493 130 527
rect 154 238 167 272
rect 201 238 217 272
rect 300 255 334 799
rect 652 709 686 725
rect 652 654 686 675
rect 910 709 944 799
rect 910 659 944 675
rect 652 610 686 620
rect 300 205 334 221
rect 530 594 564 610
rect 29 146 38 180
rect 29 129 72 146
rect 29 95 38 129
rect 29 79 72 95
rect 124 129 158 145
rect 124 17 158 95
rect 530 17 564 560
rect 757 357 781 391
rect 815 357 839 391
rect 679 221 695 255
rect 729 221 799 255
rect 851 221 867 255
rect 901 221 940 255
rect 652 129 686 146
rect 652 79 686 95
rect 910 129 944 145
rect 910 17 944 95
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
rect 38 620 72 654
rect 130 493 164 527
rect 120 238 154 272
rect 652 620 686 654
rect 38 146 72 180
rect 652 146 686 180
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
rect 32 654 78 666
rect 32 620 38 654
rect 72 620 78 654
rect 32 278 78 620
rect 646 654 692 666
rect 646 620 652 654
rect 686 620 692 654
rect 646 533 692 620
rect 118 527 692 533
rect 118 493 130 527
rect 164 493 692 527
rect 118 487 692 493
rect 32 272 166 278
rect 32 238 120 272
rect 154 238 166 272
rect 32 232 166 238
rect 32 180 78 232
rect 32 146 38 180
rect 72 146 78 180
rect 32 134 78 146
rect 646 180 692 487
rect 646 146 652 180
rect 686 146 692 180
rect 646 134 692 146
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
flabel locali s 679 221 799 255 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 757 357 839 391 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 851 221 940 255 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel metal1 s 0 -48 1012 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 1012 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 29 79 72 180 0 FreeSans 200 0 0 0 O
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
