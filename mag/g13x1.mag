magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 498 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 175 70 205 154
rect 259 70 289 154
rect 343 70 373 154
<< scpmoshvt >>
rect 80 566 110 734
rect 175 650 205 734
rect 259 650 289 734
rect 343 650 373 734
<< ndiff >>
rect 28 70 80 95
rect 110 70 175 95
rect 205 70 259 95
rect 289 70 343 95
rect 373 70 425 95
rect 28 95 36 129
rect 70 95 80 129
rect 110 95 120 129
rect 154 95 175 129
rect 205 95 215 129
rect 249 95 259 129
rect 289 95 299 129
rect 333 95 343 129
rect 373 95 383 129
rect 417 95 425 129
rect 28 129 80 154
rect 110 129 175 154
rect 205 129 259 154
rect 289 129 343 154
rect 373 129 425 154
<< pdiff >>
rect 28 566 80 591
rect 110 566 160 650
rect 28 591 36 625
rect 70 591 80 625
rect 28 625 80 675
rect 110 650 175 675
rect 205 650 259 734
rect 289 650 343 734
rect 373 650 425 675
rect 28 675 36 709
rect 70 675 80 709
rect 110 675 120 709
rect 154 675 175 709
rect 373 675 383 709
rect 417 675 425 709
rect 28 709 80 734
rect 110 709 175 734
rect 373 709 425 734
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 215 95 249 129
rect 299 95 333 129
rect 383 95 417 129
<< pdiffc >>
rect 36 591 70 625
rect 36 675 70 709
rect 120 675 154 709
rect 383 675 417 709
<< poly >>
rect 80 44 110 70
rect 175 44 205 70
rect 259 44 289 70
rect 343 44 373 70
rect 80 154 110 247
rect 175 154 205 347
rect 259 154 289 247
rect 343 154 373 347
rect 50 247 110 263
rect 247 247 301 263
rect 50 263 60 297
rect 94 263 110 297
rect 247 263 257 297
rect 291 263 301 297
rect 50 297 110 313
rect 247 297 301 313
rect 80 313 110 566
rect 259 313 289 650
rect 152 347 206 363
rect 331 347 385 363
rect 152 363 162 397
rect 196 363 206 397
rect 331 363 341 397
rect 375 363 385 397
rect 152 397 206 413
rect 331 397 385 413
rect 175 413 205 650
rect 343 413 373 650
rect 80 734 110 760
rect 175 734 205 760
rect 259 734 289 760
rect 343 734 373 760
<< polycont >>
rect 60 263 94 297
rect 257 263 291 297
rect 162 363 196 397
rect 341 363 375 397
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 460 833
rect 120 659 154 799
rect 36 575 70 725
rect 383 481 417 725
rect 44 447 417 481
rect 44 213 110 447
rect 162 347 247 413
rect 257 247 339 313
rect 341 347 431 413
rect 44 179 417 213
rect 215 79 249 179
rect 383 79 417 179
rect 29 79 70 145
rect 120 17 154 145
rect 299 17 333 145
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
rect 36 95 70 129
rect 36 591 70 625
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
rect 30 83 76 637
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali s 305 289 339 323 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 213 357 247 391 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 397 357 431 391 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel metal1 s 0 -48 460 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 768 460 864 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 29 85 63 119 0 FreeSans 200 0 0 0 O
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
