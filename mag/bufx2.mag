magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 406 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 175 70 205 154
rect 259 70 289 154
<< scpmoshvt >>
rect 80 566 110 666
rect 175 566 205 734
rect 259 566 289 734
<< ndiff >>
rect 28 129 80 154
rect 28 95 36 129
rect 70 95 80 129
rect 28 70 80 95
rect 110 129 175 154
rect 110 95 120 129
rect 154 95 175 129
rect 110 70 175 95
rect 205 129 259 154
rect 205 95 215 129
rect 249 95 259 129
rect 205 70 259 95
rect 289 129 341 154
rect 289 95 299 129
rect 333 95 341 129
rect 289 70 341 95
<< pdiff >>
rect 125 666 175 734
rect 28 625 80 666
rect 28 591 36 625
rect 70 591 80 625
rect 28 566 80 591
rect 110 625 175 666
rect 110 591 120 625
rect 154 591 175 625
rect 110 566 175 591
rect 205 709 259 734
rect 205 675 215 709
rect 249 675 259 709
rect 205 625 259 675
rect 205 591 215 625
rect 249 591 259 625
rect 205 566 259 591
rect 289 709 341 734
rect 289 675 299 709
rect 333 675 341 709
rect 289 625 341 675
rect 289 591 299 625
rect 333 591 341 625
rect 289 566 341 591
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 215 95 249 129
rect 299 95 333 129
<< pdiffc >>
rect 36 591 70 625
rect 120 591 154 625
rect 215 675 249 709
rect 215 591 249 625
rect 299 675 333 709
rect 299 591 333 625
<< poly >>
rect 175 734 205 760
rect 259 734 289 760
rect 80 666 110 692
rect 80 439 110 566
rect 175 511 205 566
rect 259 511 289 566
rect 175 481 289 511
rect 80 423 165 439
rect 80 389 121 423
rect 155 389 165 423
rect 80 373 165 389
rect 80 154 110 373
rect 259 297 289 481
rect 152 281 289 297
rect 152 247 162 281
rect 196 247 289 281
rect 152 231 289 247
rect 175 154 205 231
rect 259 154 289 231
rect 80 44 110 70
rect 175 44 205 70
rect 259 44 289 70
<< polycont >>
rect 121 389 155 423
rect 162 247 196 281
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 36 625 70 641
rect 36 281 70 591
rect 120 625 154 799
rect 120 575 154 591
rect 215 709 249 725
rect 215 625 249 675
rect 215 541 249 591
rect 299 709 333 799
rect 299 625 333 675
rect 299 575 333 591
rect 215 507 339 541
rect 121 423 155 439
rect 121 357 155 389
rect 36 247 162 281
rect 196 247 212 281
rect 36 129 70 247
rect 305 213 339 507
rect 215 179 339 213
rect 36 79 70 95
rect 120 129 154 145
rect 120 17 154 95
rect 215 129 249 179
rect 215 79 249 95
rect 299 129 333 145
rect 299 17 333 95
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
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 768 368 864 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 305 289 339 323 0 FreeSans 200 0 0 0 O
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 368 778
string MASKHINTS_NSDM 0 38 368 380
string MASKHINTS_PSDM 0 380 368 778
<< end >>
