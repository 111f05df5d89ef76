magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 130 854
<< psubdiff >>
rect 29 180 63 204
rect 29 64 63 84
<< nsubdiff >>
rect 29 728 63 752
rect 29 560 63 584
<< psubdiffcont >>
rect 29 84 63 180
<< nsubdiffcont >>
rect 29 584 63 728
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
rect 17 728 75 799
rect 17 584 29 728
rect 63 584 75 728
rect 17 574 75 584
rect 17 180 75 198
rect 17 84 29 180
rect 63 84 75 180
rect 17 17 75 84
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 799 63 833
rect 29 -17 63 17
<< metal1 >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 768 92 864 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE WELLTAP
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 456 92 778
string MASKHINTS_PSDM 0 38 92 304
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
