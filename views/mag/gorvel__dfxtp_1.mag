magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 2338 582
<< pwell >>
rect 121 -17 155 34
rect 83 34 2217 170
<< ndiff >>
rect 109 60 261 144
rect 291 60 351 144
rect 293 60 353 144
rect 383 60 443 144
rect 569 60 629 144
rect 659 60 798 144
rect 798 60 813 132
rect 843 60 905 132
rect 935 60 950 132
rect 950 60 1089 144
rect 1119 60 1179 144
rect 1121 60 1181 144
rect 1211 60 1350 144
rect 1350 60 1365 132
rect 1395 60 1549 132
rect 1579 60 1594 132
rect 1594 60 1733 144
rect 1763 60 1823 144
rect 1765 60 1825 144
rect 1855 60 1915 144
rect 2041 60 2101 144
rect 2131 60 2191 144
<< pdiff >>
rect 109 400 261 484
rect 291 400 351 484
rect 293 400 353 484
rect 383 400 443 484
rect 569 400 629 484
rect 659 400 813 484
rect 843 400 905 484
rect 935 400 1089 484
rect 1119 400 1179 484
rect 1121 400 1181 484
rect 1211 400 1365 484
rect 1395 400 1549 484
rect 1579 400 1733 484
rect 1763 400 1823 484
rect 1765 400 1825 484
rect 1855 400 1915 484
rect 2041 400 2101 484
rect 2131 400 2191 484
<< scnmos >>
rect 261 60 291 144
rect 353 60 383 144
rect 629 60 659 144
rect 813 60 843 132
rect 905 60 935 132
rect 1089 60 1119 144
rect 1181 60 1211 144
rect 1365 60 1395 132
rect 1549 60 1579 132
rect 1733 60 1763 144
rect 1825 60 1855 144
rect 2101 60 2131 144
<< scpmoshvt >>
rect 261 400 291 484
rect 353 400 383 484
rect 629 400 659 484
rect 813 400 843 484
rect 905 400 935 484
rect 1089 400 1119 484
rect 1181 400 1211 484
rect 1365 400 1395 484
rect 1549 400 1579 484
rect 1733 400 1763 484
rect 1825 400 1855 484
rect 2101 400 2131 484
<< ndiffc >>
rect 121 68 155 102
rect 305 68 339 102
rect 305 68 339 102
rect 397 68 431 102
rect 581 68 615 102
rect 673 68 707 102
rect 857 68 891 102
rect 1041 68 1075 102
rect 1133 68 1167 102
rect 1133 68 1167 102
rect 1317 68 1351 102
rect 1501 68 1535 102
rect 1685 68 1719 102
rect 1777 68 1811 102
rect 1777 68 1811 102
rect 1869 68 1903 102
rect 2053 68 2087 102
rect 2145 68 2179 102
<< pdiffc >>
rect 121 442 155 476
rect 305 442 339 476
rect 305 442 339 476
rect 397 442 431 476
rect 581 442 615 476
rect 673 442 707 476
rect 857 442 891 476
rect 1041 442 1075 476
rect 1133 442 1167 476
rect 1133 442 1167 476
rect 1317 442 1351 476
rect 1501 442 1535 476
rect 1685 442 1719 476
rect 1777 442 1811 476
rect 1777 442 1811 476
rect 1869 442 1903 476
rect 2053 442 2087 476
rect 2145 442 2179 476
<< poly >>
rect 261 34 291 60
rect 353 34 383 60
rect 629 34 659 60
rect 813 34 843 60
rect 905 34 935 60
rect 1089 34 1119 60
rect 1181 34 1211 60
rect 1365 34 1395 60
rect 1549 34 1579 60
rect 1733 34 1763 60
rect 1825 34 1855 60
rect 2101 34 2131 60
rect 813 132 843 232
rect 905 132 935 232
rect 1365 132 1395 232
rect 1549 132 1579 232
rect 261 144 291 400
rect 353 144 383 400
rect 629 144 659 400
rect 1089 144 1119 400
rect 1181 144 1211 400
rect 1733 144 1763 400
rect 1825 144 1855 400
rect 2101 144 2131 400
rect 755 166 843 232
rect 905 166 993 232
rect 1181 166 1269 232
rect 1365 166 1453 232
rect 1549 166 1637 232
rect 1813 166 1867 232
rect 203 303 291 369
rect 341 303 395 369
rect 571 303 659 369
rect 755 303 843 369
rect 813 303 843 400
rect 905 303 993 369
rect 905 303 935 400
rect 1077 303 1131 369
rect 1365 303 1453 369
rect 1365 303 1395 400
rect 1549 303 1637 369
rect 1549 303 1579 400
rect 1721 303 1775 369
rect 2043 303 2131 369
rect 261 484 291 510
rect 353 484 383 510
rect 629 484 659 510
rect 813 484 843 510
rect 905 484 935 510
rect 1089 484 1119 510
rect 1181 484 1211 510
rect 1365 484 1395 510
rect 1549 484 1579 510
rect 1733 484 1763 510
rect 1825 484 1855 510
rect 2101 484 2131 510
<< polycont >>
rect 765 182 799 216
rect 949 182 983 216
rect 1225 182 1259 216
rect 1409 182 1443 216
rect 1593 182 1627 216
rect 1823 182 1857 216
rect 213 319 247 353
rect 351 319 385 353
rect 581 319 615 353
rect 765 319 799 353
rect 949 319 983 353
rect 1087 319 1121 353
rect 1409 319 1443 353
rect 1593 319 1627 353
rect 1731 319 1765 353
rect 2053 319 2087 353
<< locali >>
rect 0 -17 2300 17
rect 305 0 339 118
rect 305 0 339 118
rect 581 0 615 118
rect 1133 0 1167 118
rect 1133 0 1167 118
rect 1777 0 1811 118
rect 1777 0 1811 118
rect 2053 0 2087 118
rect 121 52 155 492
rect 397 52 431 119
rect 673 52 707 492
rect 857 52 891 492
rect 1041 52 1075 119
rect 1317 52 1351 492
rect 1501 52 1535 492
rect 1685 52 1719 119
rect 1869 52 1903 119
rect 2145 52 2179 492
rect 397 85 453 119
rect 419 85 453 459
rect 949 85 983 232
rect 1019 85 1075 119
rect 1019 85 1053 459
rect 1409 85 1443 232
rect 1663 85 1719 119
rect 1663 85 1697 459
rect 1869 85 1925 119
rect 1891 85 1925 459
rect 213 153 247 391
rect 581 153 615 391
rect 765 153 799 232
rect 1593 153 1627 232
rect 1225 166 1259 255
rect 1823 166 1857 255
rect 351 289 385 369
rect 949 289 983 369
rect 1409 289 1443 369
rect 2053 289 2087 369
rect 765 303 799 459
rect 1087 303 1121 391
rect 1593 303 1627 459
rect 1731 303 1765 391
rect 397 425 453 459
rect 397 425 431 492
rect 1019 425 1075 459
rect 1041 425 1075 492
rect 1663 425 1719 459
rect 1685 425 1719 492
rect 1869 425 1925 459
rect 1869 425 1903 492
rect 305 426 339 544
rect 305 426 339 544
rect 581 426 615 544
rect 1133 426 1167 544
rect 1133 426 1167 544
rect 1777 426 1811 544
rect 1777 426 1811 544
rect 2053 426 2087 544
rect 0 527 2300 561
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
rect 397 85 431 119
rect 949 85 983 119
rect 1409 85 1443 119
rect 1685 85 1719 119
rect 1869 85 1903 119
rect 121 153 155 187
rect 765 153 799 187
rect 1593 153 1627 187
rect 857 221 891 255
rect 1225 221 1259 255
rect 1823 221 1857 255
rect 2145 221 2179 255
rect 121 289 155 323
rect 351 289 385 323
rect 949 289 983 323
rect 1409 289 1443 323
rect 1501 289 1535 323
rect 2053 289 2087 323
rect 1087 357 1121 391
rect 1317 357 1351 391
rect 1731 357 1765 391
rect 2145 357 2179 391
rect 397 425 431 459
rect 765 425 799 459
rect 1593 425 1627 459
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
<< metal1 >>
rect 0 -48 2300 48
rect 385 79 443 125
rect 937 79 995 125
rect 1397 79 1455 125
rect 1673 79 1731 125
rect 1857 79 1915 125
rect 385 88 1455 116
rect 1673 88 1915 116
rect 109 147 167 193
rect 753 147 811 193
rect 1581 147 1639 193
rect 109 156 1639 184
rect 845 215 903 261
rect 1213 215 1271 261
rect 1811 215 1869 261
rect 2133 215 2191 261
rect 845 224 1271 252
rect 1811 224 2191 252
rect 109 283 167 329
rect 339 283 397 329
rect 937 283 995 329
rect 1397 283 1455 329
rect 1489 283 1547 329
rect 2041 283 2099 329
rect 109 292 1455 320
rect 1489 292 2099 320
rect 1075 351 1133 397
rect 1305 351 1363 397
rect 1719 351 1777 397
rect 2133 351 2191 397
rect 1075 360 1363 388
rect 1719 360 2191 388
rect 385 419 443 465
rect 753 419 811 465
rect 1581 419 1639 465
rect 385 428 1639 456
rect 0 496 2300 592
<< labels >>
flabel locali s 213 153 247 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 581 153 615 187 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 1685 85 1719 119 0 FreeSans 200 0 0 0 Q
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
string FIXED_BBOX 0 0 2300 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2300 203
string MASKHINTS_PSDM 0 271 2300 582
string MASKHINTS_HVTP 0 261 2300 544
<< end >>
