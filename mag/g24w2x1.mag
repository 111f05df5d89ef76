magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 1510 854
<< pwell >>
rect 28 -11 52 11
<< scnmos >>
rect 80 63 110 147
rect 164 63 730 147
rect 772 63 802 147
rect 911 63 941 147
rect 997 63 1027 147
rect 1093 63 1123 147
rect 1189 63 1219 147
rect 1273 63 1303 147
rect 1357 63 1387 147
<< scpmoshvt >>
rect 911 440 941 740
rect 997 440 1027 740
rect 1093 440 1123 740
rect 1189 440 1219 740
rect 80 572 110 740
rect 772 656 802 740
rect 526 656 726 740
<< ndiff >>
rect 28 63 80 85
rect 110 63 164 85
rect 730 63 772 147
rect 802 63 911 85
rect 941 63 997 147
rect 1027 63 1093 85
rect 1123 63 1189 85
rect 1219 63 1273 85
rect 1303 63 1357 85
rect 1387 63 1439 85
rect 28 85 36 119
rect 70 85 80 119
rect 110 85 120 119
rect 154 85 164 119
rect 802 85 822 119
rect 856 85 911 119
rect 1027 85 1037 119
rect 1071 85 1093 119
rect 1123 85 1133 119
rect 1167 85 1189 119
rect 1219 85 1229 119
rect 1263 85 1273 119
rect 1303 85 1313 119
rect 1347 85 1357 119
rect 1387 85 1397 119
rect 1431 85 1439 119
rect 28 119 80 147
rect 110 119 164 147
rect 802 119 911 147
rect 1027 119 1093 147
rect 1123 119 1189 147
rect 1219 119 1273 147
rect 1303 119 1357 147
rect 1387 119 1439 147
<< pdiff >>
rect 817 440 911 472
rect 941 440 997 740
rect 1027 440 1093 740
rect 1123 440 1189 740
rect 1219 440 1271 472
rect 817 472 827 506
rect 861 472 911 506
rect 1219 472 1229 506
rect 1263 472 1271 506
rect 817 506 911 540
rect 1219 506 1271 540
rect 817 540 827 574
rect 861 540 911 574
rect 1219 540 1229 574
rect 1263 540 1271 574
rect 28 572 80 604
rect 110 572 210 604
rect 817 574 911 608
rect 1219 574 1271 608
rect 28 604 36 638
rect 70 604 80 638
rect 110 604 120 638
rect 154 604 210 638
rect 817 608 827 642
rect 861 608 911 642
rect 1219 608 1229 642
rect 1263 608 1271 642
rect 28 638 80 690
rect 110 638 210 656
rect 817 642 911 656
rect 1219 642 1271 676
rect 802 656 911 676
rect 802 676 827 710
rect 861 676 911 710
rect 1219 676 1229 710
rect 1263 676 1271 710
rect 28 690 36 724
rect 70 690 80 724
rect 110 690 120 724
rect 802 710 911 740
rect 1219 710 1271 740
rect 28 724 80 740
rect 110 656 526 690
rect 154 690 526 724
rect 110 724 526 740
rect 726 656 772 740
<< ndiffc >>
rect 36 85 70 119
rect 120 85 154 119
rect 822 85 856 119
rect 1037 85 1071 119
rect 1133 85 1167 119
rect 1229 85 1263 119
rect 1313 85 1347 119
rect 1397 85 1431 119
<< pdiffc >>
rect 827 472 861 506
rect 1229 472 1263 506
rect 827 540 861 574
rect 1229 540 1263 574
rect 36 604 70 638
rect 120 604 154 638
rect 827 608 861 642
rect 1229 608 1263 642
rect 827 676 861 710
rect 1229 676 1263 710
rect 36 690 70 724
rect 120 690 154 724
<< poly >>
rect 80 37 110 63
rect 164 37 730 63
rect 772 37 802 63
rect 911 37 941 63
rect 997 37 1027 63
rect 1093 37 1123 63
rect 1189 37 1219 63
rect 1273 37 1303 63
rect 1357 37 1387 63
rect 80 147 110 352
rect 164 147 730 173
rect 772 147 802 284
rect 911 147 941 205
rect 997 147 1027 273
rect 1093 147 1123 341
rect 1189 147 1219 341
rect 1273 147 1303 205
rect 1357 147 1387 273
rect 222 173 252 420
rect 901 205 955 221
rect 1261 205 1315 221
rect 901 221 911 255
rect 945 221 955 255
rect 1261 221 1271 255
rect 1305 221 1315 255
rect 901 255 955 271
rect 1261 255 1315 271
rect 911 271 941 440
rect 997 273 1051 289
rect 1357 273 1411 289
rect 997 289 1007 323
rect 1041 289 1051 323
rect 1357 289 1367 323
rect 1401 289 1411 323
rect 772 300 802 334
rect 997 323 1051 339
rect 1357 323 1411 339
rect 997 339 1027 440
rect 1093 341 1147 357
rect 1189 341 1247 357
rect 772 350 802 656
rect 80 352 164 368
rect 1093 357 1103 391
rect 1137 357 1147 391
rect 1189 357 1203 391
rect 1237 357 1247 391
rect 80 368 120 402
rect 154 368 164 402
rect 1093 391 1147 407
rect 1189 391 1247 407
rect 80 402 164 418
rect 1093 407 1123 440
rect 1189 407 1219 440
rect 80 418 110 572
rect 210 420 264 436
rect 210 436 220 470
rect 254 436 264 470
rect 210 470 264 486
rect 80 740 110 766
rect 772 740 802 766
rect 911 740 941 766
rect 997 740 1027 766
rect 1093 740 1123 766
rect 1189 740 1219 766
rect 728 284 802 300
rect 728 300 738 334
rect 728 334 802 350
rect 586 216 640 232
rect 586 232 596 266
rect 630 232 640 266
rect 586 266 640 282
rect 598 282 628 630
rect 526 630 726 656
rect 526 740 726 766
<< polycont >>
rect 911 221 945 255
rect 1271 221 1305 255
rect 1007 289 1041 323
rect 1367 289 1401 323
rect 738 300 772 334
rect 1103 357 1137 391
rect 1203 357 1237 391
rect 120 368 154 402
rect 220 436 254 470
rect 596 232 630 266
<< locali >>
rect 0 -17 1472 17
rect 0 799 1472 833
rect 104 17 170 119
rect 1021 17 1087 119
rect 1297 17 1363 119
rect 29 69 70 300
rect 822 69 861 153
rect 1133 69 1167 153
rect 1229 69 1263 153
rect 1397 69 1431 153
rect 822 153 1167 187
rect 1229 153 1431 187
rect 822 187 861 368
rect 895 221 1321 255
rect 991 289 1417 323
rect 29 300 788 334
rect 29 334 70 740
rect 1041 357 1153 391
rect 1187 357 1259 391
rect 104 368 861 402
rect 822 402 861 726
rect 204 436 270 470
rect 1229 456 1263 799
rect 220 470 254 799
rect 120 588 154 799
rect 596 17 630 232
rect 580 232 646 266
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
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
rect 1225 799 1259 833
rect 1317 799 1351 833
rect 1409 799 1443 833
<< metal1 >>
rect 0 768 1472 864
rect 0 -48 1472 48
<< labels >>
flabel locali s 1041 357 1075 391 0 FreeSans 200 0 0 0 a
port 1 nsew signal input
flabel locali s 1225 357 1259 391 0 FreeSans 200 0 0 0 b
port 2 nsew signal input
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 c
port 3 nsew signal input
flabel locali s 1041 289 1075 323 0 FreeSans 200 0 0 0 d
port 4 nsew signal input
flabel metal1 s 0 -48 1472 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 768 1472 864 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 O
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 816
string LEFclass CORE
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 380 1472 778
string MASKHINTS_NSDM 0 38 1472 380
string MASKHINTS_PSDM 0 380 1472 778
<< end >>
