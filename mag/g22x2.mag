magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 958 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 70 110 154
rect 164 70 194 154
rect 256 70 612 154
rect 654 70 684 154
rect 738 70 768 154
rect 810 70 840 154
<< scpmoshvt >>
rect 80 566 110 734
rect 164 566 194 734
rect 401 650 601 734
rect 643 650 673 734
rect 738 502 768 742
rect 810 502 840 742
<< ndiff >>
rect 28 70 80 95
rect 110 70 164 95
rect 194 70 256 95
rect 612 70 654 154
rect 684 70 738 95
rect 768 70 810 154
rect 840 70 892 95
rect 28 95 36 129
rect 70 95 80 129
rect 110 95 120 129
rect 154 95 164 129
rect 194 95 204 129
rect 238 95 256 129
rect 684 95 694 129
rect 728 95 738 129
rect 840 95 850 129
rect 884 95 892 129
rect 28 129 80 154
rect 110 129 164 154
rect 194 129 256 154
rect 684 129 738 154
rect 840 129 892 154
<< pdiff >>
rect 28 566 80 591
rect 110 566 164 591
rect 194 566 256 591
rect 28 591 36 625
rect 70 591 80 625
rect 110 591 120 625
rect 154 591 164 625
rect 194 591 204 625
rect 238 591 256 625
rect 840 591 850 625
rect 884 591 892 625
rect 28 625 80 675
rect 110 625 164 675
rect 194 625 256 650
rect 840 625 892 675
rect 194 650 401 675
rect 601 650 643 734
rect 673 650 738 675
rect 28 675 36 709
rect 70 675 80 709
rect 110 675 120 709
rect 154 675 164 709
rect 194 675 204 709
rect 238 675 312 709
rect 346 675 401 709
rect 673 675 694 709
rect 728 675 738 709
rect 840 675 850 709
rect 884 675 892 709
rect 28 709 80 734
rect 110 709 164 734
rect 194 709 401 734
rect 673 709 738 734
rect 688 502 738 650
rect 688 734 738 742
rect 768 502 810 742
rect 840 502 892 591
rect 840 709 892 742
<< ndiffc >>
rect 36 95 70 129
rect 120 95 154 129
rect 204 95 238 129
rect 694 95 728 129
rect 850 95 884 129
<< pdiffc >>
rect 36 591 70 625
rect 120 591 154 625
rect 204 591 238 625
rect 850 591 884 625
rect 36 675 70 709
rect 120 675 154 709
rect 204 675 238 709
rect 312 675 346 709
rect 694 675 728 709
rect 850 675 884 709
<< poly >>
rect 80 44 110 70
rect 164 44 194 70
rect 256 44 612 70
rect 654 44 684 70
rect 738 44 768 70
rect 810 44 840 70
rect 80 154 110 352
rect 164 154 194 352
rect 256 154 612 180
rect 654 154 684 284
rect 738 154 768 273
rect 810 154 840 201
rect 314 180 344 420
rect 810 201 882 231
rect 474 222 540 232
rect 852 231 882 381
rect 474 232 490 266
rect 524 232 540 266
rect 474 266 540 276
rect 738 273 806 289
rect 492 276 522 624
rect 600 284 684 300
rect 738 289 762 323
rect 796 289 806 323
rect 600 300 610 334
rect 644 300 684 334
rect 738 323 806 339
rect 600 334 684 350
rect 80 352 250 368
rect 80 368 206 402
rect 240 368 250 402
rect 80 402 250 418
rect 80 418 110 566
rect 164 418 194 566
rect 302 420 356 436
rect 302 436 312 470
rect 346 436 356 470
rect 302 470 356 486
rect 401 624 601 650
rect 80 734 110 760
rect 164 734 194 760
rect 401 734 601 760
rect 643 734 673 760
rect 738 339 768 502
rect 738 742 768 768
rect 810 742 840 768
rect 828 381 882 397
rect 828 397 838 431
rect 872 397 882 431
rect 810 431 882 461
rect 810 461 840 502
rect 654 350 684 440
rect 643 440 684 470
rect 643 470 673 650
<< polycont >>
rect 490 232 524 266
rect 762 289 796 323
rect 610 300 644 334
rect 206 368 240 402
rect 312 436 346 470
rect 838 397 872 431
<< locali >>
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
rect 891 -17 920 17
rect 36 17 70 145
rect 204 17 238 145
rect 490 17 524 232
rect 850 17 884 145
rect 120 79 155 300
rect 694 79 728 368
rect 474 232 540 266
rect 762 273 799 339
rect 120 300 660 334
rect 120 334 155 725
rect 190 368 728 402
rect 694 402 728 725
rect 296 436 362 470
rect 312 470 346 799
rect 36 575 70 799
rect 204 575 238 799
rect 850 575 884 799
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
rect 891 799 920 833
rect 838 381 891 459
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
<< metal1 >>
rect 0 -48 920 -17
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
rect 891 -17 920 17
rect 0 17 920 48
rect 0 768 920 799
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
rect 891 799 920 833
rect 0 833 920 864
<< labels >>
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 857 425 891 459 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel metal1 s 0 -48 920 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 768 920 864 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 O
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 920 778
string MASKHINTS_NSDM 0 38 920 380
string MASKHINTS_PSDM 0 380 920 778
<< end >>
