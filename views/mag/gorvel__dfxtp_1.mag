magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 121 -17 155 34
rect 83 34 1665 203
<< ndiff >>
rect 43 47 99 131
rect 129 47 211 131
rect 265 47 347 131
rect 376 47 433 131
rect 377 47 434 131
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
rect 1263 47 1387 119
rect 1337 47 1387 177
rect 1417 47 1499 177
rect 1553 47 1609 131
rect 1639 47 1721 131
<< pdiff >>
rect 1337 297 1387 497
rect 1417 297 1499 497
rect 43 413 99 497
rect 129 413 211 497
rect 265 413 347 497
rect 376 413 433 497
rect 377 413 434 497
rect 463 413 569 497
rect 599 413 723 497
rect 753 413 859 497
rect 887 413 943 497
rect 889 413 945 497
rect 973 413 1079 497
rect 1109 413 1233 497
rect 1263 413 1387 497
rect 1553 413 1609 497
rect 1639 413 1721 497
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
rect 1387 47 1417 177
rect 1609 47 1639 131
<< scpmoshvt >>
rect 1387 297 1417 497
rect 99 413 129 497
rect 347 413 377 497
rect 433 413 463 497
rect 569 413 599 497
rect 723 413 753 497
rect 859 413 889 497
rect 943 413 973 497
rect 1079 413 1109 497
rect 1233 413 1263 497
rect 1609 413 1639 497
<< ndiffc >>
rect 55 67 89 101
rect 165 67 199 101
rect 277 67 311 101
rect 388 67 422 101
rect 388 67 422 101
rect 499 67 533 101
rect 653 67 687 101
rect 789 67 823 101
rect 899 67 933 101
rect 899 67 933 101
rect 1009 67 1043 101
rect 1145 67 1179 101
rect 1317 67 1351 101
rect 1453 67 1487 101
rect 1565 67 1599 101
rect 1675 67 1709 101
<< pdiffc >>
rect 55 442 89 476
rect 165 442 199 476
rect 277 442 311 476
rect 388 442 422 476
rect 388 442 422 476
rect 499 442 533 476
rect 653 442 687 476
rect 789 442 823 476
rect 899 442 933 476
rect 899 442 933 476
rect 1009 442 1043 476
rect 1145 442 1179 476
rect 1317 442 1351 476
rect 1453 442 1487 476
rect 1565 442 1599 476
rect 1675 442 1709 476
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
rect 1387 21 1417 47
rect 1609 21 1639 47
rect 569 119 599 219
rect 723 119 753 219
rect 1079 119 1109 219
rect 1233 119 1263 207
rect 99 131 129 413
rect 347 131 377 413
rect 433 131 463 413
rect 859 131 889 413
rect 943 131 973 413
rect 1609 131 1639 413
rect 1221 141 1275 207
rect 421 153 475 219
rect 557 153 611 219
rect 711 153 765 219
rect 847 153 901 219
rect 1067 153 1121 219
rect 1387 177 1417 297
rect 1375 200 1429 266
rect 87 316 141 382
rect 335 316 389 382
rect 557 316 611 382
rect 569 316 599 413
rect 711 316 765 382
rect 723 316 753 413
rect 931 316 985 382
rect 1067 316 1121 382
rect 1079 316 1109 413
rect 1221 316 1275 382
rect 1233 316 1263 413
rect 1597 316 1651 382
rect 99 497 129 523
rect 347 497 377 523
rect 433 497 463 523
rect 569 497 599 523
rect 723 497 753 523
rect 859 497 889 523
rect 943 497 973 523
rect 1079 497 1109 523
rect 1233 497 1263 523
rect 1387 497 1417 523
rect 1609 497 1639 523
<< polycont >>
rect 1231 157 1265 191
rect 431 169 465 203
rect 567 169 601 203
rect 721 169 755 203
rect 857 169 891 203
rect 1077 169 1111 203
rect 1385 216 1419 250
rect 97 332 131 366
rect 345 332 379 366
rect 567 332 601 366
rect 721 332 755 366
rect 941 332 975 366
rect 1077 332 1111 366
rect 1231 332 1265 366
rect 1607 332 1641 366
<< locali >>
rect 0 -17 1748 17
rect 55 0 89 117
rect 388 0 422 117
rect 388 0 422 117
rect 899 0 933 117
rect 899 0 933 117
rect 1453 0 1487 117
rect 1565 0 1599 117
rect 165 51 199 492
rect 165 51 199 492
rect 277 51 311 492
rect 277 51 311 492
rect 499 51 533 492
rect 499 51 533 492
rect 653 51 687 492
rect 653 51 687 492
rect 789 51 823 492
rect 789 51 823 492
rect 1009 51 1043 492
rect 1009 51 1043 492
rect 1145 51 1179 492
rect 1145 51 1179 492
rect 1317 51 1351 492
rect 1317 51 1351 492
rect 1675 51 1709 492
rect 1675 51 1709 492
rect 721 85 755 203
rect 1077 85 1111 203
rect 1231 141 1265 207
rect 29 153 63 391
rect 431 153 465 203
rect 431 153 465 219
rect 567 153 601 219
rect 721 153 755 219
rect 857 153 891 219
rect 857 153 1043 219
rect 1077 153 1111 219
rect 1501 153 1535 391
rect 1231 157 1265 255
rect 567 169 601 255
rect 1385 200 1419 266
rect 1385 216 1419 459
rect 345 221 379 366
rect 941 289 975 366
rect 1607 289 1641 366
rect 29 316 131 382
rect 97 316 131 382
rect 345 316 379 382
rect 567 316 601 382
rect 721 316 755 382
rect 941 316 975 382
rect 1077 316 1111 382
rect 1231 316 1265 382
rect 1607 316 1641 382
rect 567 332 601 391
rect 721 332 755 459
rect 1077 332 1111 459
rect 1231 332 1265 391
rect 55 426 89 544
rect 388 426 422 544
rect 388 426 422 544
rect 899 426 933 544
rect 899 426 933 544
rect 1453 426 1487 544
rect 1565 426 1599 544
rect 0 527 1748 561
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
rect 277 85 311 119
rect 721 85 755 119
rect 1077 85 1111 119
rect 431 153 465 187
rect 1501 153 1535 187
rect 165 221 199 255
rect 345 221 379 255
rect 567 221 601 255
rect 1231 221 1265 255
rect 653 289 687 323
rect 941 289 975 323
rect 1145 289 1179 323
rect 1607 289 1641 323
rect 277 357 311 391
rect 567 357 601 391
rect 1231 357 1265 391
rect 165 425 199 459
rect 721 425 755 459
rect 1077 425 1111 459
rect 1385 425 1419 459
rect 1675 425 1709 459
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
<< metal1 >>
rect 0 -48 1748 48
rect 265 79 323 125
rect 709 79 767 125
rect 1065 79 1123 125
rect 265 88 1123 116
rect 419 147 477 193
rect 1489 147 1547 193
rect 419 156 1547 184
rect 153 215 211 261
rect 333 215 391 261
rect 555 215 613 261
rect 1219 215 1277 261
rect 153 224 1277 252
rect 641 283 699 329
rect 929 283 987 329
rect 1133 283 1191 329
rect 1595 283 1653 329
rect 641 292 987 320
rect 1133 292 1653 320
rect 265 351 323 397
rect 555 351 613 397
rect 1219 351 1277 397
rect 265 360 1277 388
rect 153 419 211 465
rect 709 419 767 465
rect 1065 419 1123 465
rect 1373 419 1431 465
rect 1663 419 1721 465
rect 153 428 1123 456
rect 1373 428 1721 456
rect 0 496 1748 592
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
flabel locali s 1501 153 1535 187 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 1317 85 1351 119 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__dfxtp_1.cdl
string FIXED_BBOX 0 0 1748 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 272 1748 582
string MASKHINTS_HVTP 0 261 1748 544
<< end >>
