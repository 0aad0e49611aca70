magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 121 -17 155 34
rect 83 34 1849 203
<< ndiff >>
rect 43 47 99 131
rect 129 47 211 131
rect 265 47 347 131
rect 375 47 433 131
rect 377 47 433 131
rect 463 47 569 119
rect 463 47 513 131
rect 599 47 723 119
rect 753 47 859 119
rect 809 47 859 131
rect 887 47 943 131
rect 889 47 945 131
rect 973 47 1079 119
rect 973 47 1023 131
rect 1109 47 1233 119
rect 1263 47 1369 119
rect 1319 47 1369 131
rect 1399 47 1481 131
rect 1423 47 1479 131
rect 1509 47 1591 131
rect 1645 47 1701 177
rect 1731 47 1823 177
<< pdiff >>
rect 1645 297 1701 497
rect 1731 297 1823 497
rect 43 413 99 497
rect 129 413 211 497
rect 265 413 347 497
rect 375 413 433 497
rect 377 413 433 497
rect 463 413 569 497
rect 599 413 723 497
rect 753 413 859 497
rect 887 413 943 497
rect 889 413 945 497
rect 973 413 1079 497
rect 1109 413 1233 497
rect 1263 413 1369 497
rect 1399 413 1481 497
rect 1423 413 1479 497
rect 1509 413 1591 497
<< scnmos >>
rect 99 47 129 131
rect 347 47 377 131
rect 433 47 463 131
rect 569 47 599 119
rect 723 47 753 119
rect 859 47 889 131
rect 943 47 973 131
rect 1079 47 1109 119
rect 1233 47 1263 119
rect 1369 47 1399 131
rect 1479 47 1509 131
rect 1701 47 1731 177
<< scpmoshvt >>
rect 1701 297 1731 497
rect 99 413 129 497
rect 347 413 377 497
rect 433 413 463 497
rect 569 413 599 497
rect 723 413 753 497
rect 859 413 889 497
rect 943 413 973 497
rect 1079 413 1109 497
rect 1233 413 1263 497
rect 1369 413 1399 497
rect 1479 413 1509 497
<< ndiffc >>
rect 55 67 89 101
rect 165 67 199 101
rect 277 67 311 101
rect 387 67 421 101
rect 387 67 421 101
rect 499 67 533 101
rect 635 67 669 101
rect 789 67 823 101
rect 899 67 933 101
rect 899 67 933 101
rect 1009 67 1043 101
rect 1163 67 1197 101
rect 1299 67 1333 101
rect 1435 67 1469 101
rect 1435 67 1469 101
rect 1545 67 1579 101
rect 1657 67 1691 101
rect 1777 67 1811 101
<< pdiffc >>
rect 55 442 89 476
rect 165 442 199 476
rect 277 442 311 476
rect 387 442 421 476
rect 387 442 421 476
rect 499 442 533 476
rect 635 442 669 476
rect 789 442 823 476
rect 899 442 933 476
rect 899 442 933 476
rect 1009 442 1043 476
rect 1163 442 1197 476
rect 1299 442 1333 476
rect 1435 442 1469 476
rect 1435 442 1469 476
rect 1545 442 1579 476
rect 1657 442 1691 476
rect 1777 442 1811 476
<< poly >>
rect 99 21 129 47
rect 347 21 377 47
rect 433 21 463 47
rect 569 21 599 47
rect 723 21 753 47
rect 859 21 889 47
rect 943 21 973 47
rect 1079 21 1109 47
rect 1233 21 1263 47
rect 1369 21 1399 47
rect 1479 21 1509 47
rect 1701 21 1731 47
rect 569 119 599 207
rect 723 119 753 207
rect 1079 119 1109 207
rect 1233 119 1263 207
rect 99 131 129 413
rect 347 131 377 413
rect 433 131 463 413
rect 859 131 889 413
rect 943 131 973 413
rect 1369 131 1399 413
rect 1479 131 1509 413
rect 557 141 611 207
rect 711 141 765 207
rect 1067 141 1121 207
rect 1221 141 1275 207
rect 335 153 389 219
rect 931 153 985 219
rect 1467 153 1521 219
rect 1701 177 1731 297
rect 1689 200 1743 266
rect 87 316 141 382
rect 421 316 475 382
rect 557 316 611 382
rect 569 316 599 413
rect 711 316 765 382
rect 723 316 753 413
rect 847 316 901 382
rect 1067 316 1121 382
rect 1079 316 1109 413
rect 1221 316 1275 382
rect 1233 316 1263 413
rect 1357 316 1411 382
rect 99 497 129 523
rect 347 497 377 523
rect 433 497 463 523
rect 569 497 599 523
rect 723 497 753 523
rect 859 497 889 523
rect 943 497 973 523
rect 1079 497 1109 523
rect 1233 497 1263 523
rect 1369 497 1399 523
rect 1479 497 1509 523
rect 1701 497 1731 523
<< polycont >>
rect 567 157 601 191
rect 721 157 755 191
rect 1077 157 1111 191
rect 1231 157 1265 191
rect 345 169 379 203
rect 941 169 975 203
rect 1477 169 1511 203
rect 1699 216 1733 250
rect 97 332 131 366
rect 431 332 465 366
rect 567 332 601 366
rect 721 332 755 366
rect 857 332 891 366
rect 1077 332 1111 366
rect 1231 332 1265 366
rect 1367 332 1401 366
<< locali >>
rect 0 -17 1932 17
rect 55 0 89 117
rect 387 0 421 117
rect 387 0 421 117
rect 899 0 933 117
rect 899 0 933 117
rect 1435 0 1469 117
rect 1435 0 1469 117
rect 1657 0 1691 117
rect 165 51 199 492
rect 165 51 199 492
rect 277 51 311 492
rect 277 51 311 492
rect 499 51 533 492
rect 499 51 533 492
rect 635 51 669 492
rect 635 51 669 492
rect 789 51 823 492
rect 789 51 823 492
rect 1009 51 1043 492
rect 1009 51 1043 492
rect 1163 51 1197 492
rect 1163 51 1197 492
rect 1299 51 1333 492
rect 1299 51 1333 492
rect 1545 51 1579 492
rect 1545 51 1579 492
rect 1777 51 1811 492
rect 1777 51 1811 492
rect 567 85 601 191
rect 1231 85 1265 191
rect 567 141 601 207
rect 721 141 755 207
rect 1077 141 1111 207
rect 1231 141 1265 207
rect 29 153 63 391
rect 345 153 379 219
rect 721 153 755 191
rect 941 153 975 219
rect 1077 153 1111 191
rect 1477 153 1511 219
rect 1869 153 1903 391
rect 345 169 379 323
rect 941 169 975 255
rect 1477 169 1511 323
rect 1545 200 1733 266
rect 1699 200 1733 266
rect 721 289 755 366
rect 1077 289 1111 366
rect 29 316 131 382
rect 97 316 131 382
rect 431 316 465 382
rect 567 316 601 382
rect 721 316 755 382
rect 857 316 891 382
rect 857 316 1043 382
rect 1077 316 1111 382
rect 1231 316 1265 382
rect 1367 316 1401 382
rect 431 332 465 391
rect 567 332 601 459
rect 1231 332 1265 459
rect 1367 332 1401 459
rect 55 426 89 544
rect 387 426 421 544
rect 387 426 421 544
rect 899 426 933 544
rect 899 426 933 544
rect 1435 426 1469 544
rect 1435 426 1469 544
rect 1657 426 1691 544
rect 0 527 1932 561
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
rect 165 85 199 119
rect 567 85 601 119
rect 1231 85 1265 119
rect 277 153 311 187
rect 721 153 755 187
rect 1077 153 1111 187
rect 635 221 669 255
rect 941 221 975 255
rect 165 289 199 323
rect 345 289 379 323
rect 721 289 755 323
rect 1077 289 1111 323
rect 1163 289 1197 323
rect 1477 289 1511 323
rect 431 357 465 391
rect 1869 357 1903 391
rect 277 425 311 459
rect 567 425 601 459
rect 1231 425 1265 459
rect 1367 425 1401 459
rect 1545 425 1579 459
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
<< metal1 >>
rect 0 -48 1932 48
rect 153 79 211 125
rect 555 79 613 125
rect 1219 79 1277 125
rect 153 88 1277 116
rect 265 147 323 193
rect 709 147 767 193
rect 1065 147 1123 193
rect 265 156 1123 184
rect 623 215 681 261
rect 929 215 987 261
rect 623 224 987 252
rect 153 283 211 329
rect 333 283 391 329
rect 709 283 767 329
rect 1065 283 1123 329
rect 1151 283 1209 329
rect 1465 283 1523 329
rect 153 292 1123 320
rect 1151 292 1523 320
rect 419 351 477 397
rect 1857 351 1915 397
rect 419 360 1915 388
rect 265 419 323 465
rect 555 419 613 465
rect 1219 419 1277 465
rect 1355 419 1413 465
rect 1533 419 1591 465
rect 265 428 1277 456
rect 1355 428 1591 456
rect 0 496 1932 592
<< labels >>
flabel metal1 s 121 -17 155 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell s 121 -17 155 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 121 527 155 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 121 527 155 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 1869 153 1903 187 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 1777 85 1811 119 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__dfxtp_1.cdl
string FIXED_BBOX 0 0 1932 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_PSDM 0 272 1932 582
string MASKHINTS_HVTP 0 261 1932 544
<< end >>
