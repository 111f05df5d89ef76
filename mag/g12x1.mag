magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 406 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 83 70 113 154
rect 169 70 199 154
rect 255 70 285 154
<< scpmoshvt >>
rect 83 650 113 734
rect 169 650 199 734
rect 255 650 285 734
<< ndiff >>
rect 30 129 83 154
rect 30 95 38 129
rect 72 95 83 129
rect 30 70 83 95
rect 113 129 169 154
rect 113 95 124 129
rect 158 95 169 129
rect 113 70 169 95
rect 199 129 255 154
rect 199 95 210 129
rect 244 95 255 129
rect 199 70 255 95
rect 285 129 338 154
rect 285 95 296 129
rect 330 95 338 129
rect 285 70 338 95
<< pdiff >>
rect 30 709 83 734
rect 30 675 38 709
rect 72 675 83 709
rect 30 650 83 675
rect 113 709 169 734
rect 113 675 124 709
rect 158 675 169 709
rect 113 650 169 675
rect 199 650 255 734
rect 285 709 338 734
rect 285 675 296 709
rect 330 675 338 709
rect 285 650 338 675
<< ndiffc >>
rect 38 95 72 129
rect 124 95 158 129
rect 210 95 244 129
rect 296 95 330 129
<< pdiffc >>
rect 38 675 72 709
rect 124 675 158 709
rect 296 675 330 709
<< poly >>
rect 83 734 113 760
rect 169 734 199 760
rect 255 734 285 760
rect 83 407 113 650
rect 71 391 125 407
rect 71 357 81 391
rect 115 357 125 391
rect 71 341 125 357
rect 83 154 113 341
rect 169 271 199 650
rect 255 407 285 650
rect 243 391 297 407
rect 243 357 253 391
rect 287 357 297 391
rect 243 341 297 357
rect 157 255 211 271
rect 157 221 167 255
rect 201 221 211 255
rect 157 205 211 221
rect 169 154 199 205
rect 255 154 285 341
rect 83 44 113 70
rect 169 44 199 70
rect 255 44 285 70
<< polycont >>
rect 81 357 115 391
rect 253 357 287 391
rect 167 221 201 255
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 38 709 72 725
rect 38 654 72 675
rect 124 709 158 799
rect 124 659 158 675
rect 296 709 330 725
rect 38 610 72 620
rect 296 654 330 675
rect 296 610 330 620
rect 124 391 158 493
rect 65 357 81 391
rect 115 357 158 391
rect 237 357 253 391
rect 287 357 339 391
rect 121 221 167 255
rect 201 221 217 255
rect 29 146 38 180
rect 29 129 72 146
rect 29 95 38 129
rect 29 79 72 95
rect 124 129 158 145
rect 124 17 158 95
rect 210 129 244 146
rect 210 79 244 95
rect 296 129 330 145
rect 296 17 330 95
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 38 620 72 654
rect 296 620 330 654
rect 124 493 158 527
rect 38 146 72 180
rect 210 146 244 180
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 833 368 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 0 768 368 799
rect 32 654 78 666
rect 32 620 38 654
rect 72 620 78 654
rect 32 180 78 620
rect 290 654 336 666
rect 290 620 296 654
rect 330 620 336 654
rect 290 539 336 620
rect 118 527 336 539
rect 118 493 124 527
rect 158 493 336 527
rect 118 481 336 493
rect 32 146 38 180
rect 72 146 78 180
rect 32 134 78 146
rect 204 180 250 481
rect 204 146 210 180
rect 244 146 250 180
rect 204 134 250 146
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali s 237 357 339 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 121 221 217 255 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 768 368 864 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 29 79 72 180 0 FreeSans 200 0 0 0 O
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 368 778
string MASKHINTS_NSDM 0 38 368 380
string MASKHINTS_PSDM 0 380 368 778
<< end >>
