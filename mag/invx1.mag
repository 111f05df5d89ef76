magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 314 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 170
<< scpmoshvt >>
rect 80 584 110 734
<< ndiff >>
rect 28 70 80 103
rect 110 70 163 103
rect 28 103 36 137
rect 70 103 80 137
rect 110 103 121 137
rect 155 103 163 137
rect 28 137 80 170
rect 110 137 163 170
<< pdiff >>
rect 28 584 80 608
rect 110 584 163 608
rect 28 608 36 642
rect 70 608 80 642
rect 110 608 121 642
rect 155 608 163 642
rect 28 642 80 676
rect 110 642 163 676
rect 28 676 36 710
rect 70 676 80 710
rect 110 676 121 710
rect 155 676 163 710
rect 28 710 80 734
rect 110 710 163 734
<< ndiffc >>
rect 36 103 70 137
rect 121 103 155 137
<< pdiffc >>
rect 36 608 70 642
rect 121 608 155 642
rect 36 676 70 710
rect 121 676 155 710
<< poly >>
rect 80 44 110 70
rect 80 170 110 341
rect 41 341 110 357
rect 41 357 51 391
rect 85 357 110 391
rect 41 391 110 407
rect 80 407 110 584
rect 80 734 110 760
<< polycont >>
rect 51 357 85 391
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 36 710 70 799
rect 121 710 155 726
rect 36 642 70 676
rect 121 642 155 676
rect 36 592 70 608
rect 121 137 155 608
rect 29 391 85 407
rect 29 357 51 391
rect 29 341 85 357
rect 36 137 70 153
rect 121 87 155 103
rect 36 17 70 103
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 833 276 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 768 276 799
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali s 29 357 63 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 768 276 864 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 121 425 155 459 0 FreeSans 200 0 0 0 O
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 276 778
string MASKHINTS_NSDM 0 38 276 380
string MASKHINTS_PSDM 0 380 276 778
<< end >>
