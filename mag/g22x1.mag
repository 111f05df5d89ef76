magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 866 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 83 70 113 154
rect 169 70 199 154
rect 255 70 555 154
rect 620 70 650 154
rect 706 70 736 154
<< scpmoshvt >>
rect 83 650 113 734
rect 169 650 199 734
rect 355 650 555 734
rect 620 566 650 734
rect 706 566 736 734
<< ndiff >>
rect 30 129 83 154
rect 30 95 38 129
rect 72 95 83 129
rect 30 70 83 95
rect 113 129 169 154
rect 113 95 124 129
rect 158 95 169 129
rect 113 70 169 95
rect 199 70 255 154
rect 555 129 620 154
rect 555 95 566 129
rect 600 95 620 129
rect 555 70 620 95
rect 650 70 706 154
rect 736 129 789 154
rect 736 95 747 129
rect 781 95 789 129
rect 736 70 789 95
<< pdiff >>
rect 30 709 83 734
rect 30 675 38 709
rect 72 675 83 709
rect 30 650 83 675
rect 113 709 169 734
rect 113 675 124 709
rect 158 675 169 709
rect 113 650 169 675
rect 199 650 355 734
rect 555 709 620 734
rect 555 675 566 709
rect 600 675 620 709
rect 555 650 620 675
rect 570 566 620 650
rect 650 566 706 734
rect 736 709 789 734
rect 736 675 747 709
rect 781 675 789 709
rect 736 566 789 675
<< ndiffc >>
rect 38 95 72 129
rect 124 95 158 129
rect 566 95 600 129
rect 747 95 781 129
<< pdiffc >>
rect 38 675 72 709
rect 124 675 158 709
rect 566 675 600 709
rect 747 675 781 709
<< poly >>
rect 83 734 113 760
rect 169 734 199 760
rect 355 734 555 760
rect 620 734 650 760
rect 706 734 736 760
rect 83 271 113 650
rect 169 407 199 650
rect 355 459 555 650
rect 355 425 480 459
rect 514 425 555 459
rect 355 409 555 425
rect 157 391 211 407
rect 157 357 167 391
rect 201 357 211 391
rect 157 341 211 357
rect 71 255 125 271
rect 71 221 81 255
rect 115 221 125 255
rect 71 205 125 221
rect 83 154 113 205
rect 169 154 199 341
rect 620 339 650 566
rect 706 475 736 566
rect 694 459 748 475
rect 694 425 704 459
rect 738 425 748 459
rect 694 409 748 425
rect 608 323 662 339
rect 608 289 618 323
rect 652 289 662 323
rect 608 273 662 289
rect 255 243 555 259
rect 255 209 265 243
rect 299 209 555 243
rect 255 154 555 209
rect 620 154 650 273
rect 706 154 736 409
rect 83 44 113 70
rect 169 44 199 70
rect 255 44 555 70
rect 620 44 650 70
rect 706 44 736 70
<< polycont >>
rect 480 425 514 459
rect 167 357 201 391
rect 81 221 115 255
rect 704 425 738 459
rect 618 289 652 323
rect 265 209 299 243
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
rect 38 709 72 725
rect 38 654 72 675
rect 124 709 158 799
rect 124 659 158 675
rect 38 610 72 620
rect 167 391 201 407
rect 72 357 167 391
rect 167 341 201 357
rect 65 221 81 255
rect 115 221 124 255
rect 265 243 299 799
rect 566 709 600 725
rect 566 654 600 675
rect 747 709 781 799
rect 747 659 781 675
rect 566 610 600 620
rect 265 193 299 209
rect 480 459 514 475
rect 688 425 704 459
rect 738 425 799 459
rect 29 146 38 180
rect 29 129 72 146
rect 29 95 38 129
rect 29 79 72 95
rect 124 129 158 145
rect 124 17 158 95
rect 480 17 514 425
rect 602 289 618 323
rect 652 289 707 323
rect 566 129 600 146
rect 566 79 600 95
rect 747 129 781 145
rect 747 17 781 95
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
rect 38 620 72 654
rect 38 357 72 391
rect 124 221 158 255
rect 566 620 600 654
rect 38 146 72 180
rect 566 146 600 180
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
rect 32 654 78 666
rect 32 620 38 654
rect 72 620 78 654
rect 32 391 78 620
rect 32 357 38 391
rect 72 357 78 391
rect 32 180 78 357
rect 560 654 606 666
rect 560 620 566 654
rect 600 620 606 654
rect 560 267 606 620
rect 118 255 606 267
rect 118 221 124 255
rect 158 221 606 255
rect 118 209 606 221
rect 32 146 38 180
rect 72 146 78 180
rect 32 134 78 146
rect 560 180 606 209
rect 560 146 566 180
rect 600 146 606 180
rect 560 134 606 146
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
flabel locali s 602 289 707 323 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 688 425 799 459 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel metal1 s 0 -48 828 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 768 828 864 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 29 79 72 180 0 FreeSans 200 0 0 0 O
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
