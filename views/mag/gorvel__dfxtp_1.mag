magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 2706 582
<< pwell >>
rect 121 -17 155 34
rect 83 34 2585 170
<< ndiff >>
rect 109 60 169 144
rect 199 60 259 144
rect 385 60 537 144
rect 567 60 627 144
rect 569 60 629 144
rect 659 60 890 144
rect 890 60 905 132
rect 935 60 997 132
rect 1027 60 1042 132
rect 1042 60 1181 144
rect 1211 60 1271 144
rect 1397 60 1457 144
rect 1487 60 1626 144
rect 1626 60 1641 132
rect 1671 60 1825 132
rect 1855 60 1870 132
rect 1870 60 2009 144
rect 2039 60 2099 144
rect 2041 60 2101 144
rect 2131 60 2283 144
rect 2409 60 2469 144
rect 2499 60 2559 144
<< pdiff >>
rect 109 400 169 484
rect 199 400 259 484
rect 385 400 537 484
rect 567 400 627 484
rect 569 400 629 484
rect 659 400 905 484
rect 935 400 997 484
rect 1027 400 1181 484
rect 1211 400 1271 484
rect 1397 400 1457 484
rect 1487 400 1641 484
rect 1671 400 1825 484
rect 1855 400 2009 484
rect 2039 400 2099 484
rect 2041 400 2101 484
rect 2131 400 2283 484
rect 2409 400 2469 484
rect 2499 400 2559 484
<< scnmos >>
rect 169 60 199 144
rect 537 60 567 144
rect 629 60 659 144
rect 905 60 935 132
rect 997 60 1027 132
rect 1181 60 1211 144
rect 1457 60 1487 144
rect 1641 60 1671 132
rect 1825 60 1855 132
rect 2009 60 2039 144
rect 2101 60 2131 144
rect 2469 60 2499 144
<< scpmoshvt >>
rect 169 400 199 484
rect 537 400 567 484
rect 629 400 659 484
rect 905 400 935 484
rect 997 400 1027 484
rect 1181 400 1211 484
rect 1457 400 1487 484
rect 1641 400 1671 484
rect 1825 400 1855 484
rect 2009 400 2039 484
rect 2101 400 2131 484
rect 2469 400 2499 484
<< ndiffc >>
rect 121 68 155 102
rect 213 68 247 102
rect 397 68 431 102
rect 581 68 615 102
rect 581 68 615 102
rect 765 68 799 102
rect 949 68 983 102
rect 1133 68 1167 102
rect 1225 68 1259 102
rect 1409 68 1443 102
rect 1501 68 1535 102
rect 1685 68 1719 102
rect 1869 68 1903 102
rect 2053 68 2087 102
rect 2053 68 2087 102
rect 2237 68 2271 102
rect 2421 68 2455 102
rect 2513 68 2547 102
<< pdiffc >>
rect 121 442 155 476
rect 213 442 247 476
rect 397 442 431 476
rect 581 442 615 476
rect 581 442 615 476
rect 765 442 799 476
rect 949 442 983 476
rect 1133 442 1167 476
rect 1225 442 1259 476
rect 1409 442 1443 476
rect 1501 442 1535 476
rect 1685 442 1719 476
rect 1869 442 1903 476
rect 2053 442 2087 476
rect 2053 442 2087 476
rect 2237 442 2271 476
rect 2421 442 2455 476
rect 2513 442 2547 476
<< poly >>
rect 169 34 199 60
rect 537 34 567 60
rect 629 34 659 60
rect 905 34 935 60
rect 997 34 1027 60
rect 1181 34 1211 60
rect 1457 34 1487 60
rect 1641 34 1671 60
rect 1825 34 1855 60
rect 2009 34 2039 60
rect 2101 34 2131 60
rect 2469 34 2499 60
rect 905 132 935 232
rect 997 132 1027 232
rect 1641 132 1671 232
rect 1825 132 1855 232
rect 169 144 199 400
rect 537 144 567 400
rect 629 144 659 400
rect 1181 144 1211 400
rect 1457 144 1487 400
rect 2009 144 2039 400
rect 2101 144 2131 400
rect 2469 144 2499 400
rect 847 166 935 232
rect 997 166 1085 232
rect 1399 166 1487 232
rect 1583 166 1671 232
rect 1767 166 1855 232
rect 1997 166 2051 232
rect 2101 166 2189 232
rect 111 303 199 369
rect 525 303 579 369
rect 629 303 717 369
rect 847 303 935 369
rect 905 303 935 400
rect 997 303 1085 369
rect 997 303 1027 400
rect 1181 303 1269 369
rect 1583 303 1671 369
rect 1641 303 1671 400
rect 1767 303 1855 369
rect 1825 303 1855 400
rect 2469 303 2557 369
rect 169 484 199 510
rect 537 484 567 510
rect 629 484 659 510
rect 905 484 935 510
rect 997 484 1027 510
rect 1181 484 1211 510
rect 1457 484 1487 510
rect 1641 484 1671 510
rect 1825 484 1855 510
rect 2009 484 2039 510
rect 2101 484 2131 510
rect 2469 484 2499 510
<< polycont >>
rect 857 182 891 216
rect 1041 182 1075 216
rect 1409 182 1443 216
rect 1593 182 1627 216
rect 1777 182 1811 216
rect 2007 182 2041 216
rect 2145 182 2179 216
rect 121 319 155 353
rect 535 319 569 353
rect 673 319 707 353
rect 857 319 891 353
rect 1041 319 1075 353
rect 1225 319 1259 353
rect 1593 319 1627 353
rect 1777 319 1811 353
rect 2513 319 2547 353
<< locali >>
rect 0 -17 2668 17
rect 121 0 155 118
rect 581 0 615 118
rect 581 0 615 118
rect 1225 0 1259 118
rect 1409 0 1443 118
rect 2053 0 2087 118
rect 2053 0 2087 118
rect 2513 0 2547 118
rect 213 52 247 492
rect 397 52 431 492
rect 765 52 799 492
rect 949 52 983 492
rect 1133 52 1167 492
rect 1501 52 1535 492
rect 1685 52 1719 492
rect 1869 52 1903 492
rect 2237 52 2271 492
rect 2421 52 2455 492
rect 857 85 891 232
rect 1777 85 1811 232
rect 121 153 155 391
rect 673 153 707 391
rect 1041 153 1075 232
rect 1593 153 1627 232
rect 1409 166 1443 255
rect 2007 166 2041 255
rect 2145 166 2179 255
rect 1225 289 1259 369
rect 535 303 569 391
rect 857 303 891 459
rect 1041 303 1075 391
rect 1593 303 1627 391
rect 1777 303 1811 459
rect 2513 303 2547 391
rect 121 426 155 544
rect 581 426 615 544
rect 581 426 615 544
rect 1225 426 1259 544
rect 1409 426 1443 544
rect 2053 426 2087 544
rect 2053 426 2087 544
rect 2513 426 2547 544
rect 0 527 2668 561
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
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 213 85 247 119
rect 857 85 891 119
rect 1777 85 1811 119
rect 397 153 431 187
rect 1041 153 1075 187
rect 1593 153 1627 187
rect 1869 153 1903 187
rect 2237 153 2271 187
rect 949 221 983 255
rect 1409 221 1443 255
rect 2007 221 2041 255
rect 2145 221 2179 255
rect 2421 221 2455 255
rect 1225 289 1259 323
rect 1501 289 1535 323
rect 213 357 247 391
rect 535 357 569 391
rect 1041 357 1075 391
rect 1593 357 1627 391
rect 1685 357 1719 391
rect 2513 357 2547 391
rect 397 425 431 459
rect 857 425 891 459
rect 1777 425 1811 459
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
<< metal1 >>
rect 0 -48 2668 48
rect 201 79 259 125
rect 845 79 903 125
rect 1765 79 1823 125
rect 201 88 1823 116
rect 385 147 443 193
rect 1029 147 1087 193
rect 1581 147 1639 193
rect 1857 147 1915 193
rect 2225 147 2283 193
rect 385 156 1639 184
rect 1857 156 2283 184
rect 937 215 995 261
rect 1397 215 1455 261
rect 1995 215 2053 261
rect 2133 215 2191 261
rect 2409 215 2467 261
rect 937 224 1455 252
rect 1995 224 2467 252
rect 1213 283 1271 329
rect 1489 283 1547 329
rect 1213 292 1547 320
rect 201 351 259 397
rect 523 351 581 397
rect 1029 351 1087 397
rect 1581 351 1639 397
rect 1673 351 1731 397
rect 2501 351 2559 397
rect 201 360 1639 388
rect 1673 360 2559 388
rect 385 419 443 465
rect 845 419 903 465
rect 1765 419 1823 465
rect 385 428 1823 456
rect 0 496 2668 592
<< labels >>
flabel locali s 121 153 155 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 673 153 707 187 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 1869 221 1903 255 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
flabel metal1 s 121 -17 155 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 121 -17 155 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 121 527 155 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 121 527 155 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__dfxtp_1.cdl
string FIXED_BBOX 0 0 2668 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2668 203
string MASKHINTS_PSDM 0 271 2668 582
string MASKHINTS_HVTP 0 261 2668 544
<< end >>
