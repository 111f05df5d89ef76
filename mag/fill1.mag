magic
tech sky130A
magscale 1 2
timestamp 1766180000
<< nwell >>
rect -38 380 130 854
<< pwell >>
rect 28 -11 52 11
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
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
flabel pwell s 28 -11 52 11 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 31 810 51 827 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 768 92 864 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 816
string LEFclass CORE SPACER
string LEFsite obthr12_site
string LEFsymmetry X Y
string MASKHINTS_STDCELL 0 0 92 816
<< end >>
