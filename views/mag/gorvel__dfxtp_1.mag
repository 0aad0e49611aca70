magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 2246 582
<< pwell >>
rect 121 -17 155 34
rect 83 34 2125 203
<< ndiff >>
rect 109 47 169 131
rect 199 47 259 131
rect 385 47 445 131
rect 475 47 535 131
rect 661 47 721 177
rect 751 47 801 177
rect 801 47 905 119
rect 935 47 997 119
rect 1027 47 1223 119
rect 1223 47 1273 131
rect 1303 47 1363 131
rect 1305 47 1365 131
rect 1395 47 1445 131
rect 1445 47 1549 119
rect 1579 47 1641 119
rect 1671 47 1867 119
rect 1867 47 1917 131
rect 1947 47 2007 131
rect 1949 47 2009 131
rect 2039 47 2099 131
<< pdiff >>
rect 661 297 721 497
rect 751 297 801 497
rect 109 413 169 497
rect 199 413 259 497
rect 385 413 445 497
rect 475 413 535 497
rect 801 413 905 497
rect 935 413 997 497
rect 1027 413 1273 497
rect 1303 413 1363 497
rect 1305 413 1365 497
rect 1395 413 1549 497
rect 1579 413 1641 497
rect 1671 413 1917 497
rect 1947 413 2007 497
rect 1949 413 2009 497
rect 2039 413 2099 497
<< scnmos >>
rect 169 47 199 131
rect 445 47 475 131
rect 721 47 751 177
rect 905 47 935 119
rect 997 47 1027 119
rect 1273 47 1303 131
rect 1365 47 1395 131
rect 1549 47 1579 119
rect 1641 47 1671 119
rect 1917 47 1947 131
rect 2009 47 2039 131
<< scpmoshvt >>
rect 721 297 751 497
rect 169 413 199 497
rect 445 413 475 497
rect 905 413 935 497
rect 997 413 1027 497
rect 1273 413 1303 497
rect 1365 413 1395 497
rect 1549 413 1579 497
rect 1641 413 1671 497
rect 1917 413 1947 497
rect 2009 413 2039 497
<< ndiffc >>
rect 121 67 155 101
rect 213 67 247 101
rect 397 67 431 101
rect 489 67 523 101
rect 673 67 707 101
rect 765 67 799 101
rect 949 67 983 101
rect 1133 67 1167 101
rect 1317 67 1351 101
rect 1317 67 1351 101
rect 1409 67 1443 101
rect 1593 67 1627 101
rect 1777 67 1811 101
rect 1961 67 1995 101
rect 1961 67 1995 101
rect 2053 67 2087 101
<< pdiffc >>
rect 121 442 155 476
rect 213 442 247 476
rect 397 442 431 476
rect 489 442 523 476
rect 673 442 707 476
rect 765 442 799 476
rect 949 442 983 476
rect 1133 442 1167 476
rect 1317 442 1351 476
rect 1317 442 1351 476
rect 1409 442 1443 476
rect 1593 442 1627 476
rect 1777 442 1811 476
rect 1961 442 1995 476
rect 1961 442 1995 476
rect 2053 442 2087 476
<< poly >>
rect 169 21 199 47
rect 445 21 475 47
rect 721 21 751 47
rect 905 21 935 47
rect 997 21 1027 47
rect 1273 21 1303 47
rect 1365 21 1395 47
rect 1549 21 1579 47
rect 1641 21 1671 47
rect 1917 21 1947 47
rect 2009 21 2039 47
rect 905 119 935 201
rect 997 119 1027 201
rect 1549 119 1579 201
rect 1641 119 1671 201
rect 169 131 199 413
rect 445 131 475 413
rect 1273 131 1303 413
rect 1365 131 1395 413
rect 1917 131 1947 413
rect 2009 131 2039 413
rect 841 147 935 201
rect 997 147 1091 201
rect 1485 147 1579 201
rect 1641 147 1735 201
rect 381 159 475 213
rect 1209 159 1303 213
rect 1991 159 2057 213
rect 721 177 751 297
rect 657 206 751 260
rect 105 322 199 376
rect 841 322 935 376
rect 905 322 935 413
rect 997 322 1091 376
rect 997 322 1027 413
rect 1347 322 1413 376
rect 1485 322 1579 376
rect 1549 322 1579 413
rect 1641 322 1735 376
rect 1641 322 1671 413
rect 1853 322 1947 376
rect 169 497 199 523
rect 445 497 475 523
rect 721 497 751 523
rect 905 497 935 523
rect 997 497 1027 523
rect 1273 497 1303 523
rect 1365 497 1395 523
rect 1549 497 1579 523
rect 1641 497 1671 523
rect 1917 497 1947 523
rect 2009 497 2039 523
<< polycont >>
rect 857 157 891 191
rect 1041 157 1075 191
rect 1501 157 1535 191
rect 1685 157 1719 191
rect 397 169 431 203
rect 1225 169 1259 203
rect 2007 169 2041 203
rect 673 216 707 250
rect 121 332 155 366
rect 857 332 891 366
rect 1041 332 1075 366
rect 1363 332 1397 366
rect 1501 332 1535 366
rect 1685 332 1719 366
rect 1869 332 1903 366
<< locali >>
rect 0 -17 2208 17
rect 121 0 155 117
rect 397 0 431 117
rect 673 0 707 117
rect 1317 0 1351 117
rect 1317 0 1351 117
rect 1961 0 1995 117
rect 1961 0 1995 117
rect 213 51 247 492
rect 489 51 523 492
rect 765 51 799 492
rect 949 51 983 492
rect 1133 51 1167 492
rect 1409 51 1443 119
rect 1593 51 1627 492
rect 1777 51 1811 492
rect 2053 51 2087 119
rect 1041 85 1075 207
rect 1409 85 1465 119
rect 1431 85 1465 459
rect 1501 85 1535 207
rect 2053 85 2109 119
rect 2075 85 2109 459
rect 857 141 891 255
rect 1685 141 1719 255
rect 121 153 155 391
rect 397 153 431 219
rect 1225 153 1259 219
rect 1869 153 1903 391
rect 2007 153 2041 255
rect 673 200 707 323
rect 1363 289 1397 382
rect 857 316 891 459
rect 1041 316 1075 391
rect 1501 316 1535 391
rect 1685 316 1719 459
rect 1409 425 1465 459
rect 1409 425 1443 492
rect 2053 425 2109 459
rect 2053 425 2087 492
rect 121 426 155 544
rect 397 426 431 544
rect 673 426 707 544
rect 1317 426 1351 544
rect 1317 426 1351 544
rect 1961 426 1995 544
rect 1961 426 1995 544
rect 0 527 2208 561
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
rect 1041 85 1075 119
rect 1501 85 1535 119
rect 2053 85 2087 119
rect 397 153 431 187
rect 949 153 983 187
rect 1225 153 1259 187
rect 1593 153 1627 187
rect 213 221 247 255
rect 857 221 891 255
rect 1685 221 1719 255
rect 2007 221 2041 255
rect 489 289 523 323
rect 673 289 707 323
rect 1133 289 1167 323
rect 1363 289 1397 323
rect 213 357 247 391
rect 1041 357 1075 391
rect 1501 357 1535 391
rect 857 425 891 459
rect 1685 425 1719 459
rect 2053 425 2087 459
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
<< metal1 >>
rect 0 -48 2208 48
rect 1029 79 1087 125
rect 1489 79 1547 125
rect 2041 79 2099 125
rect 1029 88 2099 116
rect 385 147 443 193
rect 937 147 995 193
rect 1213 147 1271 193
rect 1581 147 1639 193
rect 385 156 995 184
rect 1213 156 1639 184
rect 201 215 259 261
rect 845 215 903 261
rect 1673 215 1731 261
rect 1995 215 2053 261
rect 201 224 2053 252
rect 477 283 535 329
rect 661 283 719 329
rect 1121 283 1179 329
rect 1351 283 1409 329
rect 477 292 719 320
rect 1121 292 1409 320
rect 201 351 259 397
rect 1029 351 1087 397
rect 1489 351 1547 397
rect 201 360 1547 388
rect 845 419 903 465
rect 1673 419 1731 465
rect 2041 419 2099 465
rect 845 428 2099 456
rect 0 496 2208 592
<< labels >>
flabel locali s 121 153 155 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 1869 153 1903 187 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 765 85 799 119 0 FreeSans 200 0 0 0 Q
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
string FIXED_BBOX 0 0 2208 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2208 203
string MASKHINTS_PSDM 0 272 2208 582
string MASKHINTS_HVTP 0 261 2208 544
<< end >>
