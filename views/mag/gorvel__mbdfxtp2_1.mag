magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 2246 827
<< pwell >>
rect 121 -17 155 34
rect 83 34 2125 203
rect 83 885 2125 1054
rect 121 1054 155 1105
<< ndiff >>
rect 103 47 185 131
rect 215 47 276 131
rect 218 47 274 131
rect 304 47 408 131
rect 488 47 563 131
rect 593 47 699 119
rect 593 47 643 131
rect 729 47 991 119
rect 1021 47 1132 119
rect 1082 47 1132 131
rect 1162 47 1235 131
rect 1177 47 1262 131
rect 1292 47 1415 119
rect 1292 47 1342 131
rect 1445 47 1688 119
rect 1718 47 1847 119
rect 1797 47 1847 177
rect 1877 47 1959 177
rect 2013 47 2069 131
rect 2099 47 2181 131
rect 1797 911 1847 1041
rect 1877 911 1959 1041
rect 488 957 563 1041
rect 593 957 643 1041
rect 1082 957 1132 1041
rect 1162 957 1235 1041
rect 1177 957 1262 1041
rect 1292 957 1342 1041
rect 2013 957 2069 1041
rect 2099 957 2181 1041
rect 593 969 699 1041
rect 729 969 991 1041
rect 1021 969 1132 1041
rect 1292 969 1415 1041
rect 1445 969 1688 1041
rect 1718 969 1847 1041
<< pdiff >>
rect 1797 297 1847 497
rect 1877 297 1959 497
rect 103 413 185 497
rect 215 413 276 497
rect 218 413 274 497
rect 304 413 408 497
rect 488 413 563 497
rect 593 413 699 497
rect 729 413 991 497
rect 1021 413 1132 497
rect 1162 413 1235 497
rect 1177 413 1262 497
rect 1292 413 1415 497
rect 1445 413 1688 497
rect 1718 413 1847 497
rect 2013 413 2069 497
rect 2099 413 2181 497
rect 488 591 563 675
rect 593 591 699 675
rect 729 591 991 675
rect 1021 591 1132 675
rect 1162 591 1235 675
rect 1177 591 1262 675
rect 1292 591 1415 675
rect 1445 591 1688 675
rect 1718 591 1847 675
rect 1797 591 1847 791
rect 1877 591 1959 791
rect 2013 591 2069 675
rect 2099 591 2181 675
<< scnmos >>
rect 185 47 215 131
rect 274 47 304 131
rect 563 47 593 131
rect 699 47 729 119
rect 991 47 1021 119
rect 1132 47 1162 131
rect 1262 47 1292 131
rect 1415 47 1445 119
rect 1688 47 1718 119
rect 1847 47 1877 177
rect 2069 47 2099 131
rect 1847 911 1877 1041
rect 563 957 593 1041
rect 1132 957 1162 1041
rect 1262 957 1292 1041
rect 2069 957 2099 1041
rect 699 969 729 1041
rect 991 969 1021 1041
rect 1415 969 1445 1041
rect 1688 969 1718 1041
<< scpmoshvt >>
rect 1847 297 1877 497
rect 185 413 215 497
rect 274 413 304 497
rect 563 413 593 497
rect 699 413 729 497
rect 991 413 1021 497
rect 1132 413 1162 497
rect 1262 413 1292 497
rect 1415 413 1445 497
rect 1688 413 1718 497
rect 2069 413 2099 497
rect 563 591 593 675
rect 699 591 729 675
rect 991 591 1021 675
rect 1132 591 1162 675
rect 1262 591 1292 675
rect 1415 591 1445 675
rect 1688 591 1718 675
rect 1847 591 1877 791
rect 2069 591 2099 675
<< ndiffc >>
rect 115 67 149 101
rect 230 67 264 101
rect 230 67 264 101
rect 362 67 396 101
rect 500 67 534 101
rect 629 67 663 101
rect 789 67 823 101
rect 1062 67 1096 101
rect 1189 67 1223 101
rect 1189 67 1223 101
rect 1328 67 1362 101
rect 1587 67 1621 101
rect 1777 67 1811 101
rect 1913 67 1947 101
rect 2025 67 2059 101
rect 2135 67 2169 101
rect 500 987 534 1021
rect 629 987 663 1021
rect 789 987 823 1021
rect 1062 987 1096 1021
rect 1189 987 1223 1021
rect 1189 987 1223 1021
rect 1328 987 1362 1021
rect 1587 987 1621 1021
rect 1777 987 1811 1021
rect 1913 987 1947 1021
rect 2025 987 2059 1021
rect 2135 987 2169 1021
<< pdiffc >>
rect 115 442 149 476
rect 230 442 264 476
rect 230 442 264 476
rect 362 442 396 476
rect 500 442 534 476
rect 629 442 663 476
rect 789 442 823 476
rect 1062 442 1096 476
rect 1189 442 1223 476
rect 1189 442 1223 476
rect 1328 442 1362 476
rect 1587 442 1621 476
rect 1777 442 1811 476
rect 1913 442 1947 476
rect 2025 442 2059 476
rect 2135 442 2169 476
rect 500 612 534 646
rect 629 612 663 646
rect 789 612 823 646
rect 1062 612 1096 646
rect 1189 612 1223 646
rect 1189 612 1223 646
rect 1328 612 1362 646
rect 1587 612 1621 646
rect 1777 612 1811 646
rect 1913 612 1947 646
rect 2025 612 2059 646
rect 2135 612 2169 646
<< poly >>
rect 185 21 215 47
rect 274 21 304 47
rect 563 21 593 47
rect 699 21 729 47
rect 991 21 1021 47
rect 1132 21 1162 47
rect 1262 21 1292 47
rect 1415 21 1445 47
rect 1688 21 1718 47
rect 1847 21 1877 47
rect 2069 21 2099 47
rect 699 119 729 207
rect 991 119 1021 219
rect 1415 119 1445 207
rect 1688 119 1718 265
rect 185 131 215 413
rect 274 131 304 413
rect 563 131 593 413
rect 1132 131 1162 413
rect 1262 131 1292 413
rect 2069 131 2099 413
rect 687 141 741 207
rect 1403 141 1457 207
rect 173 153 227 219
rect 551 153 605 219
rect 979 153 1033 219
rect 1120 153 1174 219
rect 2057 153 2111 219
rect 1847 177 1877 297
rect 1676 199 1730 265
rect 1835 200 1889 266
rect 262 316 316 382
rect 687 316 741 382
rect 699 316 729 413
rect 979 316 1033 382
rect 991 316 1021 413
rect 1250 316 1304 382
rect 1403 316 1457 382
rect 1415 316 1445 413
rect 1676 316 1730 382
rect 1688 316 1718 413
rect 185 497 215 523
rect 274 497 304 523
rect 563 497 593 523
rect 699 497 729 523
rect 991 497 1021 523
rect 1132 497 1162 523
rect 1262 497 1292 523
rect 1415 497 1445 523
rect 1688 497 1718 523
rect 1847 497 1877 523
rect 2069 497 2099 523
rect 563 565 593 591
rect 699 565 729 591
rect 991 565 1021 591
rect 1132 565 1162 591
rect 1262 565 1292 591
rect 1415 565 1445 591
rect 1688 565 1718 591
rect 1847 565 1877 591
rect 2069 565 2099 591
rect 563 675 593 957
rect 699 675 729 772
rect 991 675 1021 772
rect 1132 675 1162 957
rect 1262 675 1292 957
rect 1415 675 1445 772
rect 1688 675 1718 772
rect 2069 675 2099 957
rect 687 706 741 772
rect 979 706 1033 772
rect 1250 706 1304 772
rect 1403 706 1457 772
rect 1676 706 1730 772
rect 1847 791 1877 911
rect 1835 822 1889 888
rect 1676 823 1730 889
rect 1688 823 1718 969
rect 551 869 605 935
rect 979 869 1033 935
rect 991 869 1021 969
rect 1120 869 1174 935
rect 2057 869 2111 935
rect 687 881 741 947
rect 699 881 729 969
rect 1403 881 1457 947
rect 1415 881 1445 969
rect 563 1041 593 1067
rect 699 1041 729 1067
rect 991 1041 1021 1067
rect 1132 1041 1162 1067
rect 1262 1041 1292 1067
rect 1415 1041 1445 1067
rect 1688 1041 1718 1067
rect 1847 1041 1877 1067
rect 2069 1041 2099 1067
<< polycont >>
rect 697 157 731 191
rect 1413 157 1447 191
rect 183 169 217 203
rect 561 169 595 203
rect 989 169 1023 203
rect 1130 169 1164 203
rect 2067 169 2101 203
rect 1686 215 1720 249
rect 1845 216 1879 250
rect 272 332 306 366
rect 697 332 731 366
rect 989 332 1023 366
rect 1260 332 1294 366
rect 1413 332 1447 366
rect 1686 332 1720 366
rect 697 722 731 756
rect 989 722 1023 756
rect 1260 722 1294 756
rect 1413 722 1447 756
rect 1686 722 1720 756
rect 1845 838 1879 872
rect 1686 839 1720 873
rect 561 885 595 919
rect 989 885 1023 919
rect 1130 885 1164 919
rect 2067 885 2101 919
rect 697 897 731 931
rect 1413 897 1447 931
<< locali >>
rect 0 -17 2208 17
rect 230 0 264 117
rect 230 0 264 117
rect 500 0 534 117
rect 1189 0 1223 117
rect 1189 0 1223 117
rect 1913 0 1947 117
rect 2025 0 2059 117
rect 115 51 149 492
rect 115 51 149 492
rect 362 51 396 492
rect 362 51 396 492
rect 629 51 663 492
rect 629 51 663 492
rect 789 51 823 492
rect 789 51 823 492
rect 1062 51 1096 492
rect 1062 51 1096 492
rect 1328 51 1362 492
rect 1328 51 1362 492
rect 1587 51 1621 492
rect 1587 51 1621 492
rect 1777 51 1811 492
rect 1777 51 1811 492
rect 2135 51 2169 492
rect 2135 51 2169 492
rect 697 141 731 207
rect 1413 141 1447 207
rect 1413 141 1535 207
rect 29 153 63 391
rect 183 153 217 219
rect 272 153 306 366
rect 489 153 523 391
rect 561 153 595 219
rect 697 153 731 191
rect 857 153 891 391
rect 989 153 1023 219
rect 1130 153 1164 219
rect 1130 153 1362 219
rect 1501 153 1535 391
rect 1686 153 1720 249
rect 2067 153 2101 219
rect 183 169 217 323
rect 561 169 595 323
rect 989 169 1023 255
rect 2067 169 2101 323
rect 1686 199 1720 265
rect 1845 200 1879 266
rect 1845 216 1879 459
rect 1413 289 1447 366
rect 272 316 306 382
rect 697 316 731 382
rect 857 316 1023 382
rect 989 316 1023 382
rect 1260 316 1294 382
rect 1413 316 1447 382
rect 1686 316 1720 382
rect 697 332 731 391
rect 1260 332 1294 459
rect 1686 332 1720 391
rect 230 426 264 544
rect 230 426 264 544
rect 500 426 534 544
rect 1189 426 1223 544
rect 1189 426 1223 544
rect 1913 426 1947 544
rect 2025 426 2059 544
rect 115 476 149 561
rect 362 476 396 561
rect 0 527 81 561
rect 115 527 149 935
rect 183 527 328 561
rect 362 527 396 731
rect 430 527 2208 561
rect 500 544 534 662
rect 1189 544 1223 662
rect 1189 544 1223 662
rect 1913 544 1947 662
rect 2025 544 2059 662
rect 629 596 663 1037
rect 629 596 663 1037
rect 789 596 823 1037
rect 789 596 823 1037
rect 1062 596 1096 1037
rect 1062 596 1096 1037
rect 1328 596 1362 1037
rect 1328 596 1362 1037
rect 1587 596 1621 1037
rect 1587 596 1621 1037
rect 1777 596 1811 1037
rect 1777 596 1811 1037
rect 2135 596 2169 1037
rect 2135 596 2169 1037
rect 1260 629 1294 756
rect 1845 629 1879 872
rect 489 697 523 935
rect 697 697 731 756
rect 857 697 891 935
rect 1501 697 1535 935
rect 1686 697 1720 756
rect 697 706 731 772
rect 857 706 1023 772
rect 989 706 1023 772
rect 1260 706 1294 772
rect 1413 706 1447 772
rect 1686 706 1720 772
rect 1413 722 1447 799
rect 561 765 595 919
rect 2067 765 2101 919
rect 1845 822 1879 888
rect 1686 823 1720 889
rect 989 833 1023 919
rect 1686 839 1720 935
rect 561 869 595 935
rect 989 869 1023 935
rect 1130 869 1164 935
rect 1130 869 1362 935
rect 2067 869 2101 935
rect 697 881 731 947
rect 1413 881 1447 947
rect 1413 881 1535 947
rect 697 897 731 935
rect 500 971 534 1088
rect 1189 971 1223 1088
rect 1189 971 1223 1088
rect 1913 971 1947 1088
rect 2025 971 2059 1088
rect 0 1071 2208 1105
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
rect 115 153 149 187
rect 272 153 306 187
rect 697 153 731 187
rect 857 153 891 187
rect 1686 153 1720 187
rect 989 221 1023 255
rect 1501 221 1535 255
rect 29 289 63 323
rect 183 289 217 323
rect 489 289 523 323
rect 561 289 595 323
rect 857 289 891 323
rect 1413 289 1447 323
rect 1587 289 1621 323
rect 2067 289 2101 323
rect 362 357 396 391
rect 697 357 731 391
rect 1501 357 1535 391
rect 1686 357 1720 391
rect 789 425 823 459
rect 1260 425 1294 459
rect 1845 425 1879 459
rect 2135 425 2169 459
rect 29 527 63 561
rect 213 527 247 561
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
rect 789 629 823 663
rect 1260 629 1294 663
rect 1845 629 1879 663
rect 2135 629 2169 663
rect 362 697 396 731
rect 697 697 731 731
rect 1501 697 1535 731
rect 1686 697 1720 731
rect 489 765 523 799
rect 561 765 595 799
rect 857 765 891 799
rect 1413 765 1447 799
rect 1587 765 1621 799
rect 2067 765 2101 799
rect 989 833 1023 867
rect 1501 833 1535 867
rect 115 901 149 935
rect 697 901 731 935
rect 857 901 891 935
rect 1686 901 1720 935
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 1133 1071 1167 1105
rect 1225 1071 1259 1105
rect 1317 1071 1351 1105
rect 1409 1071 1443 1105
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
rect 1685 1071 1719 1105
rect 1777 1071 1811 1105
rect 1869 1071 1903 1105
rect 1961 1071 1995 1105
rect 2053 1071 2087 1105
rect 2145 1071 2179 1105
<< metal1 >>
rect 0 -48 2208 48
rect 103 147 161 193
rect 260 147 318 193
rect 685 147 743 193
rect 845 147 903 193
rect 1674 147 1732 193
rect 14 156 446 184
rect 14 156 2194 184
rect 474 156 2194 184
rect 977 215 1035 261
rect 1489 215 1547 261
rect 977 224 1547 252
rect 17 283 75 329
rect 171 283 229 329
rect 477 283 535 329
rect 477 283 607 329
rect 549 283 607 329
rect 845 283 903 329
rect 1401 283 1459 329
rect 1575 283 1633 329
rect 2055 283 2113 329
rect 17 292 229 320
rect 477 292 607 320
rect 845 292 1459 320
rect 1575 292 2113 320
rect 350 351 408 397
rect 685 351 743 397
rect 1489 351 1547 397
rect 1674 351 1732 397
rect 14 360 446 388
rect 14 360 2194 388
rect 474 360 2194 388
rect 777 419 835 465
rect 1248 419 1306 465
rect 1833 419 1891 465
rect 2123 419 2181 465
rect 777 428 1306 456
rect 1833 428 2181 456
rect 0 496 2208 592
rect 777 623 835 669
rect 1248 623 1306 669
rect 1833 623 1891 669
rect 2123 623 2181 669
rect 777 632 1306 660
rect 1833 632 2181 660
rect 350 691 408 737
rect 685 691 743 737
rect 1489 691 1547 737
rect 1674 691 1732 737
rect 14 700 2194 728
rect 474 700 2194 728
rect 477 759 535 805
rect 477 759 607 805
rect 549 759 607 805
rect 845 759 903 805
rect 1401 759 1459 805
rect 1575 759 1633 805
rect 2055 759 2113 805
rect 477 768 607 796
rect 845 768 1459 796
rect 1575 768 2113 796
rect 977 827 1035 873
rect 1489 827 1547 873
rect 977 836 1547 864
rect 103 895 161 941
rect 685 895 743 941
rect 845 895 903 941
rect 1674 895 1732 941
rect 14 904 2194 932
rect 474 904 2194 932
rect 0 1040 2208 1136
<< labels >>
flabel metal1 s 121 -17 155 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 121 -17 155 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel metal1 s 121 1071 155 1105 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell s 121 1071 155 1105 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 121 527 155 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 121 527 155 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 D0
port 2 nsew signal input
flabel locali s 1777 85 1811 119 0 FreeSans 200 0 0 0 Q0
port 8 nsew signal output
flabel locali s 489 901 523 935 0 FreeSans 200 0 0 0 D1
port 3 nsew signal input
flabel locali s 1777 969 1811 1003 0 FreeSans 200 0 0 0 Q1
port 9 nsew signal output
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__mbdfxtp2_1.cdl
string FIXED_BBOX 0 0 2208 1088
string LEFclass CORE
string LEFsite gorvel_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2208 203 0 885 2208 1126
string MASKHINTS_PSDM 0 272 2208 582 0 506 2208 816
string MASKHINTS_HVTP 0 261 2208 544 0 544 2208 827
<< end >>
