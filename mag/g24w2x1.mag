magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 1234 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 63 110 147
rect 164 63 454 147
rect 496 63 526 147
rect 635 63 665 147
rect 721 63 751 147
rect 817 63 847 147
rect 913 63 943 147
rect 997 63 1027 147
rect 1081 63 1111 147
<< scpmoshvt >>
rect 635 440 665 740
rect 721 440 751 740
rect 817 440 847 740
rect 913 440 943 740
rect 80 572 110 740
rect 250 656 450 740
rect 496 656 526 740
<< ndiff >>
rect 28 63 80 85
rect 110 63 164 85
rect 454 63 496 147
rect 526 63 635 85
rect 665 63 721 147
rect 751 63 817 85
rect 847 63 913 85
rect 943 63 997 85
rect 1027 63 1081 85
rect 1111 63 1163 85
rect 28 85 36 119
rect 70 85 80 119
rect 110 85 120 119
rect 154 85 164 119
rect 526 85 546 119
rect 580 85 635 119
rect 751 85 761 119
rect 795 85 817 119
rect 847 85 857 119
rect 891 85 913 119
rect 943 85 953 119
rect 987 85 997 119
rect 1027 85 1037 119
rect 1071 85 1081 119
rect 1111 85 1121 119
rect 1155 85 1163 119
rect 28 119 80 147
rect 110 119 164 147
rect 526 119 635 147
rect 751 119 817 147
rect 847 119 913 147
rect 943 119 997 147
rect 1027 119 1081 147
rect 1111 119 1163 147
<< pdiff >>
rect 541 440 635 472
rect 665 440 721 740
rect 751 440 817 740
rect 847 440 913 740
rect 943 440 995 472
rect 541 472 551 506
rect 585 472 635 506
rect 943 472 953 506
rect 987 472 995 506
rect 541 506 635 540
rect 943 506 995 540
rect 541 540 551 574
rect 585 540 635 574
rect 943 540 953 574
rect 987 540 995 574
rect 28 572 80 604
rect 110 572 210 604
rect 541 574 635 608
rect 943 574 995 608
rect 28 604 36 638
rect 70 604 80 638
rect 110 604 120 638
rect 154 604 210 638
rect 541 608 551 642
rect 585 608 635 642
rect 943 608 953 642
rect 987 608 995 642
rect 28 638 80 690
rect 110 638 210 656
rect 541 642 635 656
rect 943 642 995 676
rect 110 656 250 690
rect 450 656 496 740
rect 526 656 635 676
rect 526 676 551 710
rect 585 676 635 710
rect 943 676 953 710
rect 987 676 995 710
rect 28 690 36 724
rect 70 690 80 724
rect 110 690 120 724
rect 154 690 250 724
rect 526 710 635 740
rect 943 710 995 740
rect 28 724 80 740
rect 110 724 250 740
<< ndiffc >>
rect 36 85 70 119
rect 120 85 154 119
rect 546 85 580 119
rect 761 85 795 119
rect 857 85 891 119
rect 953 85 987 119
rect 1037 85 1071 119
rect 1121 85 1155 119
<< pdiffc >>
rect 551 472 585 506
rect 953 472 987 506
rect 551 540 585 574
rect 953 540 987 574
rect 36 604 70 638
rect 120 604 154 638
rect 551 608 585 642
rect 953 608 987 642
rect 551 676 585 710
rect 953 676 987 710
rect 36 690 70 724
rect 120 690 154 724
<< poly >>
rect 80 37 110 63
rect 164 37 454 63
rect 496 37 526 63
rect 635 37 665 63
rect 721 37 751 63
rect 817 37 847 63
rect 913 37 943 63
rect 997 37 1027 63
rect 1081 37 1111 63
rect 80 147 110 352
rect 164 147 454 173
rect 496 147 526 284
rect 635 147 665 205
rect 721 147 751 273
rect 817 147 847 341
rect 913 147 943 341
rect 997 147 1027 205
rect 1081 147 1111 273
rect 222 173 252 420
rect 625 205 679 221
rect 985 205 1039 221
rect 310 216 364 232
rect 625 221 635 255
rect 669 221 679 255
rect 985 221 995 255
rect 1029 221 1039 255
rect 310 232 320 266
rect 354 232 364 266
rect 625 255 679 271
rect 985 255 1039 271
rect 310 266 364 282
rect 635 271 665 440
rect 721 273 775 289
rect 1081 273 1135 289
rect 322 282 352 630
rect 452 284 526 300
rect 721 289 731 323
rect 765 289 775 323
rect 1081 289 1091 323
rect 1125 289 1135 323
rect 452 300 462 334
rect 496 300 526 334
rect 721 323 775 339
rect 1081 323 1135 339
rect 452 334 526 350
rect 721 339 751 440
rect 817 341 871 357
rect 913 341 971 357
rect 496 350 526 656
rect 80 352 164 368
rect 817 357 827 391
rect 861 357 871 391
rect 913 357 927 391
rect 961 357 971 391
rect 80 368 120 402
rect 154 368 164 402
rect 817 391 871 407
rect 913 391 971 407
rect 80 402 164 418
rect 817 407 847 440
rect 913 407 943 440
rect 80 418 110 572
rect 210 420 264 436
rect 210 436 220 470
rect 254 436 264 470
rect 210 470 264 486
rect 250 630 450 656
rect 80 740 110 766
rect 250 740 450 766
rect 496 740 526 766
rect 635 740 665 766
rect 721 740 751 766
rect 817 740 847 766
rect 913 740 943 766
<< polycont >>
rect 635 221 669 255
rect 995 221 1029 255
rect 320 232 354 266
rect 731 289 765 323
rect 1091 289 1125 323
rect 462 300 496 334
rect 827 357 861 391
rect 927 357 961 391
rect 120 368 154 402
rect 220 436 254 470
<< locali >>
rect 0 -17 1196 17
rect 104 17 170 119
rect 320 17 354 232
rect 745 17 811 119
rect 1021 17 1087 119
rect 29 69 70 300
rect 546 69 585 153
rect 857 69 891 153
rect 953 69 987 153
rect 1121 69 1155 153
rect 546 153 891 187
rect 953 153 1155 187
rect 546 187 585 368
rect 619 221 1045 255
rect 304 232 370 266
rect 715 289 1141 323
rect 29 300 512 334
rect 29 334 70 740
rect 765 357 877 391
rect 911 357 983 391
rect 104 368 585 402
rect 546 402 585 726
rect 204 436 270 470
rect 953 456 987 799
rect 220 470 254 799
rect 120 588 154 799
rect 0 799 1196 833
<< viali >>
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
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
rect 1041 799 1075 833
rect 1133 799 1167 833
<< metal1 >>
rect 0 768 1196 864
rect 0 -48 1196 48
<< labels >>
flabel locali s 765 357 799 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 949 357 983 391 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 673 221 707 255 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 d
port 4 nsew signal input
flabel metal1 s 0 -48 1196 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 768 1196 864 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 O
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1196 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 1196 778
string MASKHINTS_NSDM 0 38 1196 380
string MASKHINTS_PSDM 0 380 1196 778
<< end >>
