magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 2430 827
<< pwell >>
rect 121 -17 155 34
rect 83 34 2309 203
rect 83 885 2309 1054
rect 121 1054 155 1105
<< ndiff >>
rect 40 47 122 131
rect 151 47 207 131
rect 152 47 209 131
rect 237 47 336 131
rect 487 47 559 131
rect 589 47 695 119
rect 589 47 639 131
rect 725 47 850 119
rect 880 47 1107 119
rect 1057 47 1107 131
rect 1137 47 1224 131
rect 1166 47 1248 131
rect 1278 47 1417 119
rect 1278 47 1328 131
rect 1447 47 1657 119
rect 1687 47 1793 119
rect 1743 47 1793 131
rect 1821 47 1903 131
rect 1823 47 1879 131
rect 1933 47 2015 131
rect 2090 47 2171 177
rect 2201 47 2283 177
rect 2090 911 2171 1041
rect 2201 911 2283 1041
rect 487 957 559 1041
rect 589 957 639 1041
rect 1057 957 1107 1041
rect 1137 957 1224 1041
rect 1166 957 1248 1041
rect 1278 957 1328 1041
rect 1743 957 1793 1041
rect 1821 957 1903 1041
rect 1823 957 1879 1041
rect 1933 957 2015 1041
rect 589 969 695 1041
rect 725 969 850 1041
rect 880 969 1107 1041
rect 1278 969 1417 1041
rect 1447 969 1657 1041
rect 1687 969 1793 1041
<< pdiff >>
rect 2090 297 2171 497
rect 2201 297 2283 497
rect 40 413 122 497
rect 151 413 207 497
rect 152 413 209 497
rect 237 413 336 497
rect 487 413 559 497
rect 589 413 695 497
rect 725 413 850 497
rect 880 413 1107 497
rect 1137 413 1224 497
rect 1166 413 1248 497
rect 1278 413 1417 497
rect 1447 413 1657 497
rect 1687 413 1793 497
rect 1821 413 1903 497
rect 1823 413 1879 497
rect 1933 413 2015 497
rect 487 591 559 675
rect 589 591 695 675
rect 725 591 850 675
rect 880 591 1107 675
rect 1137 591 1224 675
rect 1166 591 1248 675
rect 1278 591 1417 675
rect 1447 591 1657 675
rect 1687 591 1793 675
rect 1821 591 1903 675
rect 1823 591 1879 675
rect 1933 591 2015 675
rect 2090 591 2171 791
rect 2201 591 2283 791
<< scnmos >>
rect 122 47 152 131
rect 207 47 237 131
rect 559 47 589 131
rect 695 47 725 119
rect 850 47 880 119
rect 1107 47 1137 131
rect 1248 47 1278 131
rect 1417 47 1447 119
rect 1657 47 1687 119
rect 1793 47 1823 131
rect 1903 47 1933 131
rect 2171 47 2201 177
rect 2171 911 2201 1041
rect 559 957 589 1041
rect 1107 957 1137 1041
rect 1248 957 1278 1041
rect 1793 957 1823 1041
rect 1903 957 1933 1041
rect 695 969 725 1041
rect 850 969 880 1041
rect 1417 969 1447 1041
rect 1657 969 1687 1041
<< scpmoshvt >>
rect 2171 297 2201 497
rect 122 413 152 497
rect 207 413 237 497
rect 559 413 589 497
rect 695 413 725 497
rect 850 413 880 497
rect 1107 413 1137 497
rect 1248 413 1278 497
rect 1417 413 1447 497
rect 1657 413 1687 497
rect 1793 413 1823 497
rect 1903 413 1933 497
rect 559 591 589 675
rect 695 591 725 675
rect 850 591 880 675
rect 1107 591 1137 675
rect 1248 591 1278 675
rect 1417 591 1447 675
rect 1657 591 1687 675
rect 1793 591 1823 675
rect 1903 591 1933 675
rect 2171 591 2201 791
<< ndiffc >>
rect 52 67 86 101
rect 163 67 197 101
rect 163 67 197 101
rect 290 67 324 101
rect 499 67 533 101
rect 625 67 659 101
rect 779 67 813 101
rect 1020 67 1054 101
rect 1178 67 1212 101
rect 1178 67 1212 101
rect 1329 67 1363 101
rect 1569 67 1603 101
rect 1723 67 1757 101
rect 1833 67 1867 101
rect 1833 67 1867 101
rect 1969 67 2003 101
rect 2102 67 2136 101
rect 2237 67 2271 101
rect 499 987 533 1021
rect 625 987 659 1021
rect 779 987 813 1021
rect 1020 987 1054 1021
rect 1178 987 1212 1021
rect 1178 987 1212 1021
rect 1329 987 1363 1021
rect 1569 987 1603 1021
rect 1723 987 1757 1021
rect 1833 987 1867 1021
rect 1833 987 1867 1021
rect 1969 987 2003 1021
rect 2102 987 2136 1021
rect 2237 987 2271 1021
<< pdiffc >>
rect 52 442 86 476
rect 163 442 197 476
rect 163 442 197 476
rect 290 442 324 476
rect 499 442 533 476
rect 625 442 659 476
rect 779 442 813 476
rect 1020 442 1054 476
rect 1178 442 1212 476
rect 1178 442 1212 476
rect 1329 442 1363 476
rect 1569 442 1603 476
rect 1723 442 1757 476
rect 1833 442 1867 476
rect 1833 442 1867 476
rect 1969 442 2003 476
rect 2102 442 2136 476
rect 2237 442 2271 476
rect 499 612 533 646
rect 625 612 659 646
rect 779 612 813 646
rect 1020 612 1054 646
rect 1178 612 1212 646
rect 1178 612 1212 646
rect 1329 612 1363 646
rect 1569 612 1603 646
rect 1723 612 1757 646
rect 1833 612 1867 646
rect 1833 612 1867 646
rect 1969 612 2003 646
rect 2102 612 2136 646
rect 2237 612 2271 646
<< poly >>
rect 122 21 152 47
rect 207 21 237 47
rect 559 21 589 47
rect 695 21 725 47
rect 850 21 880 47
rect 1107 21 1137 47
rect 1248 21 1278 47
rect 1417 21 1447 47
rect 1657 21 1687 47
rect 1793 21 1823 47
rect 1903 21 1933 47
rect 2171 21 2201 47
rect 695 119 725 207
rect 850 119 880 207
rect 1417 119 1447 207
rect 1657 119 1687 207
rect 122 131 152 413
rect 207 131 237 413
rect 559 131 589 413
rect 1107 131 1137 413
rect 1248 131 1278 413
rect 1793 131 1823 413
rect 1903 131 1933 413
rect 683 141 737 207
rect 838 141 892 207
rect 1405 141 1459 207
rect 1645 141 1699 207
rect 195 153 249 219
rect 547 153 601 219
rect 1095 153 1149 219
rect 1236 153 1290 219
rect 2171 177 2201 297
rect 2159 200 2213 266
rect 110 316 164 382
rect 683 316 737 382
rect 695 316 725 413
rect 838 316 892 382
rect 850 316 880 413
rect 1405 316 1459 382
rect 1417 316 1447 413
rect 1645 316 1699 382
rect 1657 316 1687 413
rect 1781 316 1835 382
rect 1891 316 1945 382
rect 122 497 152 523
rect 207 497 237 523
rect 559 497 589 523
rect 695 497 725 523
rect 850 497 880 523
rect 1107 497 1137 523
rect 1248 497 1278 523
rect 1417 497 1447 523
rect 1657 497 1687 523
rect 1793 497 1823 523
rect 1903 497 1933 523
rect 2171 497 2201 523
rect 559 565 589 591
rect 695 565 725 591
rect 850 565 880 591
rect 1107 565 1137 591
rect 1248 565 1278 591
rect 1417 565 1447 591
rect 1657 565 1687 591
rect 1793 565 1823 591
rect 1903 565 1933 591
rect 2171 565 2201 591
rect 559 675 589 957
rect 695 675 725 772
rect 850 675 880 772
rect 1107 675 1137 957
rect 1248 675 1278 957
rect 1417 675 1447 772
rect 1657 675 1687 772
rect 1793 675 1823 957
rect 1903 675 1933 957
rect 683 706 737 772
rect 838 706 892 772
rect 1405 706 1459 772
rect 1645 706 1699 772
rect 1781 706 1835 772
rect 1891 706 1945 772
rect 2171 791 2201 911
rect 2159 822 2213 888
rect 547 869 601 935
rect 1095 869 1149 935
rect 1236 869 1290 935
rect 683 881 737 947
rect 695 881 725 969
rect 838 881 892 947
rect 850 881 880 969
rect 1405 881 1459 947
rect 1417 881 1447 969
rect 1645 881 1699 947
rect 1657 881 1687 969
rect 559 1041 589 1067
rect 695 1041 725 1067
rect 850 1041 880 1067
rect 1107 1041 1137 1067
rect 1248 1041 1278 1067
rect 1417 1041 1447 1067
rect 1657 1041 1687 1067
rect 1793 1041 1823 1067
rect 1903 1041 1933 1067
rect 2171 1041 2201 1067
<< polycont >>
rect 693 157 727 191
rect 848 157 882 191
rect 1415 157 1449 191
rect 1655 157 1689 191
rect 205 169 239 203
rect 557 169 591 203
rect 1105 169 1139 203
rect 1246 169 1280 203
rect 2169 216 2203 250
rect 120 332 154 366
rect 693 332 727 366
rect 848 332 882 366
rect 1415 332 1449 366
rect 1655 332 1689 366
rect 1791 332 1825 366
rect 1901 332 1935 366
rect 693 722 727 756
rect 848 722 882 756
rect 1415 722 1449 756
rect 1655 722 1689 756
rect 1791 722 1825 756
rect 1901 722 1935 756
rect 2169 838 2203 872
rect 557 885 591 919
rect 1105 885 1139 919
rect 1246 885 1280 919
rect 693 897 727 931
rect 848 897 882 931
rect 1415 897 1449 931
rect 1655 897 1689 931
<< locali >>
rect 0 -17 2392 17
rect 163 0 197 117
rect 163 0 197 117
rect 499 0 533 117
rect 1178 0 1212 117
rect 1178 0 1212 117
rect 1833 0 1867 117
rect 1833 0 1867 117
rect 2102 0 2136 117
rect 52 51 86 492
rect 52 51 86 492
rect 290 51 324 492
rect 290 51 324 492
rect 625 51 659 492
rect 625 51 659 492
rect 779 51 813 492
rect 779 51 813 492
rect 1020 51 1054 492
rect 1020 51 1054 492
rect 1329 51 1363 492
rect 1329 51 1363 492
rect 1569 51 1603 492
rect 1569 51 1603 492
rect 1723 51 1757 492
rect 1723 51 1757 492
rect 1969 51 2003 492
rect 1969 51 2003 492
rect 2237 51 2271 492
rect 2237 51 2271 492
rect 1246 85 1280 203
rect 1901 85 1935 366
rect 693 141 727 207
rect 848 141 882 207
rect 1415 141 1449 207
rect 1415 141 1535 207
rect 1655 141 1689 207
rect 52 153 239 219
rect 205 153 239 219
rect 397 153 431 391
rect 489 153 591 219
rect 489 153 523 391
rect 557 153 591 219
rect 693 153 727 191
rect 949 153 983 391
rect 1105 153 1139 219
rect 1246 153 1280 219
rect 1501 153 1535 391
rect 1655 153 1689 191
rect 848 157 882 255
rect 1105 169 1139 459
rect 1969 200 2203 266
rect 2169 200 2203 266
rect 1791 221 1825 366
rect 120 289 154 366
rect 1415 289 1449 366
rect 120 316 154 382
rect 693 316 727 382
rect 848 316 882 382
rect 848 316 983 382
rect 1415 316 1449 382
rect 1655 316 1689 382
rect 1791 316 1825 382
rect 1901 316 1935 382
rect 693 332 727 391
rect 1655 332 1689 391
rect 163 426 197 544
rect 163 426 197 544
rect 499 426 533 544
rect 1178 426 1212 544
rect 1178 426 1212 544
rect 1833 426 1867 544
rect 1833 426 1867 544
rect 2102 426 2136 544
rect 52 476 86 561
rect 290 476 324 561
rect 52 527 86 935
rect 120 527 256 561
rect 290 527 324 731
rect 358 527 2392 561
rect 499 544 533 662
rect 1178 544 1212 662
rect 1178 544 1212 662
rect 1833 544 1867 662
rect 1833 544 1867 662
rect 2102 544 2136 662
rect 625 596 659 1037
rect 625 596 659 1037
rect 779 596 813 1037
rect 779 596 813 1037
rect 1020 596 1054 1037
rect 1020 596 1054 1037
rect 1329 596 1363 1037
rect 1329 596 1363 1037
rect 1569 596 1603 1037
rect 1569 596 1603 1037
rect 1723 596 1757 1037
rect 1723 596 1757 1037
rect 1969 596 2003 1037
rect 1969 596 2003 1037
rect 2237 596 2271 1037
rect 2237 596 2271 1037
rect 1105 629 1139 919
rect 489 697 523 935
rect 693 697 727 756
rect 949 697 983 935
rect 1501 697 1535 935
rect 1655 697 1689 756
rect 693 706 727 772
rect 848 706 882 772
rect 848 706 983 772
rect 1415 706 1449 772
rect 1655 706 1689 772
rect 1791 706 1825 772
rect 1901 706 1935 772
rect 1415 722 1449 799
rect 1791 722 1825 867
rect 1901 722 1935 1003
rect 1969 822 2203 888
rect 2169 822 2203 888
rect 848 833 882 931
rect 489 869 591 935
rect 557 869 591 935
rect 1105 869 1139 935
rect 1246 869 1280 935
rect 693 881 727 947
rect 848 881 882 947
rect 1415 881 1449 947
rect 1415 881 1535 947
rect 1655 881 1689 947
rect 1246 885 1280 1003
rect 693 897 727 935
rect 1655 897 1689 935
rect 499 971 533 1088
rect 1178 971 1212 1088
rect 1178 971 1212 1088
rect 1833 971 1867 1088
rect 1833 971 1867 1088
rect 2102 971 2136 1088
rect 0 1071 2392 1105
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
rect 779 85 813 119
rect 1246 85 1280 119
rect 1569 85 1603 119
rect 1901 85 1935 119
rect 52 153 86 187
rect 693 153 727 187
rect 949 153 983 187
rect 1655 153 1689 187
rect 848 221 882 255
rect 1501 221 1535 255
rect 1791 221 1825 255
rect 1969 221 2003 255
rect 120 289 154 323
rect 397 289 431 323
rect 949 289 983 323
rect 1415 289 1449 323
rect 290 357 324 391
rect 693 357 727 391
rect 1501 357 1535 391
rect 1655 357 1689 391
rect 1105 425 1139 459
rect 1329 425 1363 459
rect 121 527 155 561
rect 213 527 247 561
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
rect 1105 629 1139 663
rect 1329 629 1363 663
rect 290 697 324 731
rect 693 697 727 731
rect 1501 697 1535 731
rect 1655 697 1689 731
rect 949 765 983 799
rect 1415 765 1449 799
rect 848 833 882 867
rect 1501 833 1535 867
rect 1791 833 1825 867
rect 1969 833 2003 867
rect 52 901 86 935
rect 693 901 727 935
rect 949 901 983 935
rect 1655 901 1689 935
rect 779 969 813 1003
rect 1246 969 1280 1003
rect 1569 969 1603 1003
rect 1901 969 1935 1003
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
rect 2237 1071 2271 1105
rect 2329 1071 2363 1105
<< metal1 >>
rect 0 -48 2392 48
rect 767 79 825 125
rect 1234 79 1292 125
rect 1557 79 1615 125
rect 1889 79 1947 125
rect 767 88 1292 116
rect 1557 88 1947 116
rect 40 147 98 193
rect 681 147 739 193
rect 937 147 995 193
rect 1643 147 1701 193
rect 14 156 446 184
rect 14 156 2378 184
rect 474 156 2378 184
rect 836 215 894 261
rect 1489 215 1547 261
rect 1779 215 1837 261
rect 1957 215 2015 261
rect 836 224 1547 252
rect 1779 224 2015 252
rect 108 283 166 329
rect 385 283 443 329
rect 937 283 995 329
rect 1403 283 1461 329
rect 108 292 443 320
rect 937 292 1461 320
rect 278 351 336 397
rect 681 351 739 397
rect 1489 351 1547 397
rect 1643 351 1701 397
rect 14 360 446 388
rect 14 360 2378 388
rect 474 360 2378 388
rect 1093 419 1151 465
rect 1317 419 1375 465
rect 1093 428 1375 456
rect 0 496 2392 592
rect 1093 623 1151 669
rect 1317 623 1375 669
rect 1093 632 1375 660
rect 278 691 336 737
rect 681 691 739 737
rect 1489 691 1547 737
rect 1643 691 1701 737
rect 14 700 2378 728
rect 474 700 2378 728
rect 937 759 995 805
rect 1403 759 1461 805
rect 937 768 1461 796
rect 836 827 894 873
rect 1489 827 1547 873
rect 1779 827 1837 873
rect 1957 827 2015 873
rect 836 836 1547 864
rect 1779 836 2015 864
rect 40 895 98 941
rect 681 895 739 941
rect 937 895 995 941
rect 1643 895 1701 941
rect 14 904 2378 932
rect 474 904 2378 932
rect 767 963 825 1009
rect 1234 963 1292 1009
rect 1557 963 1615 1009
rect 1889 963 1947 1009
rect 767 972 1292 1000
rect 1557 972 1947 1000
rect 0 1040 2392 1136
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
flabel locali s 397 153 431 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 D0
port 2 nsew signal input
flabel locali s 2237 85 2271 119 0 FreeSans 200 0 0 0 Q0
port 8 nsew signal output
flabel locali s 489 901 523 935 0 FreeSans 200 0 0 0 D1
port 3 nsew signal input
flabel locali s 2237 969 2271 1003 0 FreeSans 200 0 0 0 Q1
port 9 nsew signal output
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__mbdfxtp2_1.cdl
string FIXED_BBOX 0 0 2392 1088
string LEFclass CORE
string LEFsite gorvel_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2392 203 0 885 2392 1126
string MASKHINTS_PSDM 0 272 2392 582 0 506 2392 816
string MASKHINTS_HVTP 0 261 2392 544 0 544 2392 827
<< end >>
