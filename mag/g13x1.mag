magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 498 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 83 70 113 154
rect 169 70 199 154
rect 255 70 285 154
rect 341 70 371 154
<< scpmoshvt >>
rect 83 650 113 734
rect 169 650 199 734
rect 255 650 285 734
rect 341 650 371 734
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
rect 285 129 341 154
rect 285 95 296 129
rect 330 95 341 129
rect 285 70 341 95
rect 371 129 424 154
rect 371 95 382 129
rect 416 95 424 129
rect 371 70 424 95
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
rect 285 650 341 734
rect 371 709 424 734
rect 371 675 382 709
rect 416 675 424 709
rect 371 650 424 675
<< ndiffc >>
rect 38 95 72 129
rect 124 95 158 129
rect 210 95 244 129
rect 296 95 330 129
rect 382 95 416 129
<< pdiffc >>
rect 38 675 72 709
rect 124 675 158 709
rect 382 675 416 709
<< poly >>
rect 83 734 113 760
rect 169 734 199 760
rect 255 734 285 760
rect 341 734 371 760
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
rect 341 271 371 650
rect 329 255 383 271
rect 329 221 339 255
rect 373 221 383 255
rect 329 205 383 221
rect 341 154 371 205
rect 83 44 113 70
rect 169 44 199 70
rect 255 44 285 70
rect 341 44 371 70
<< polycont >>
rect 81 357 115 391
rect 253 357 287 391
rect 167 221 201 255
rect 339 221 373 255
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 38 709 72 725
rect 38 654 72 675
rect 124 709 158 799
rect 124 659 158 675
rect 382 709 416 725
rect 38 610 72 620
rect 382 654 416 675
rect 382 620 388 654
rect 382 610 416 620
rect 124 391 158 493
rect 65 357 81 391
rect 115 357 158 391
rect 237 357 253 391
rect 287 357 339 391
rect 121 221 167 255
rect 201 221 217 255
rect 305 221 339 255
rect 373 221 389 255
rect 29 146 38 180
rect 29 129 72 146
rect 29 95 38 129
rect 29 79 72 95
rect 124 129 158 145
rect 124 17 158 95
rect 210 129 244 146
rect 382 146 388 180
rect 210 79 244 95
rect 296 129 330 145
rect 296 17 330 95
rect 382 129 416 146
rect 382 79 416 95
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 38 620 72 654
rect 388 620 422 654
rect 124 493 158 527
rect 38 146 72 180
rect 210 146 244 180
rect 388 146 422 180
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 833 460 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 0 768 460 799
rect 32 654 78 666
rect 32 620 38 654
rect 72 620 78 654
rect 32 180 78 620
rect 382 654 428 666
rect 382 620 388 654
rect 422 620 428 654
rect 382 539 428 620
rect 118 527 428 539
rect 118 493 124 527
rect 158 493 428 527
rect 118 481 428 493
rect 32 146 38 180
rect 72 146 78 180
rect 32 134 78 146
rect 204 180 250 481
rect 204 146 210 180
rect 244 146 250 180
rect 204 134 250 146
rect 382 180 428 481
rect 382 146 388 180
rect 422 146 428 180
rect 382 134 428 146
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali s 237 357 339 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 121 221 217 255 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 305 221 389 255 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel metal1 s 0 -48 460 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 460 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 29 79 72 180 0 FreeSans 200 0 0 0 O
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 460 778
string MASKHINTS_NSDM 0 38 460 380
string MASKHINTS_PSDM 0 380 460 778
<< end >>
