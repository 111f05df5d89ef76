magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 314 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 81 70 111 154
rect 165 70 195 154
<< scpmoshvt >>
rect 81 650 111 734
rect 165 650 195 734
<< ndiff >>
rect 29 70 81 95
rect 111 70 165 95
rect 195 70 247 95
rect 29 95 37 129
rect 71 95 81 129
rect 111 95 121 129
rect 155 95 165 129
rect 195 95 205 129
rect 239 95 247 129
rect 29 129 81 154
rect 111 129 165 154
rect 195 129 247 154
<< pdiff >>
rect 29 650 81 675
rect 111 650 165 675
rect 195 650 247 675
rect 29 675 37 709
rect 71 675 81 709
rect 111 675 121 709
rect 155 675 165 709
rect 195 675 205 709
rect 239 675 247 709
rect 29 709 81 734
rect 111 709 165 734
rect 195 709 247 734
<< ndiffc >>
rect 37 95 71 129
rect 121 95 155 129
rect 205 95 239 129
<< pdiffc >>
rect 37 675 71 709
rect 121 675 155 709
rect 205 675 239 709
<< poly >>
rect 81 44 111 70
rect 165 44 195 70
rect 81 154 111 247
rect 165 154 195 503
rect 51 247 111 263
rect 51 263 61 297
rect 95 263 111 297
rect 51 297 111 313
rect 81 313 111 650
rect 165 503 225 519
rect 165 519 181 553
rect 215 519 225 553
rect 165 553 225 569
rect 165 569 195 650
rect 81 734 111 760
rect 165 734 195 760
<< polycont >>
rect 61 263 95 297
rect 181 519 215 553
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 121 659 155 799
rect 29 659 71 731
rect 205 659 247 725
rect 205 569 239 659
rect 181 503 239 569
rect 37 247 95 313
rect 37 145 71 247
rect 29 79 71 145
rect 205 79 247 145
rect 121 17 155 145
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
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 768 276 864 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel locali s 29 697 63 731 0 FreeSans 200 0 0 0 HI
port 5 nsew signal output
flabel locali s 213 85 247 119 0 FreeSans 200 0 0 0 LO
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
