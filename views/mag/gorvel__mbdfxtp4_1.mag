magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 4362 827
<< pwell >>
rect 121 -17 155 34
rect 83 34 4241 203
rect 83 885 4241 1054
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
rect 2419 47 2491 131
rect 2521 47 2627 119
rect 2521 47 2571 131
rect 2657 47 2782 119
rect 2812 47 3039 119
rect 2989 47 3039 131
rect 3069 47 3156 131
rect 3098 47 3180 131
rect 3210 47 3349 119
rect 3210 47 3260 131
rect 3379 47 3589 119
rect 3619 47 3725 119
rect 3675 47 3725 131
rect 3753 47 3835 131
rect 3755 47 3811 131
rect 3865 47 3947 131
rect 4022 47 4103 177
rect 4133 47 4215 177
rect 2090 911 2171 1041
rect 2201 911 2283 1041
rect 4022 911 4103 1041
rect 4133 911 4215 1041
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
rect 2419 957 2491 1041
rect 2521 957 2571 1041
rect 2989 957 3039 1041
rect 3069 957 3156 1041
rect 3098 957 3180 1041
rect 3210 957 3260 1041
rect 3675 957 3725 1041
rect 3753 957 3835 1041
rect 3755 957 3811 1041
rect 3865 957 3947 1041
rect 589 969 695 1041
rect 725 969 850 1041
rect 880 969 1107 1041
rect 1278 969 1417 1041
rect 1447 969 1657 1041
rect 1687 969 1793 1041
rect 2521 969 2627 1041
rect 2657 969 2782 1041
rect 2812 969 3039 1041
rect 3210 969 3349 1041
rect 3379 969 3589 1041
rect 3619 969 3725 1041
<< pdiff >>
rect 2090 297 2171 497
rect 2201 297 2283 497
rect 4022 297 4103 497
rect 4133 297 4215 497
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
rect 2419 413 2491 497
rect 2521 413 2627 497
rect 2657 413 2782 497
rect 2812 413 3039 497
rect 3069 413 3156 497
rect 3098 413 3180 497
rect 3210 413 3349 497
rect 3379 413 3589 497
rect 3619 413 3725 497
rect 3753 413 3835 497
rect 3755 413 3811 497
rect 3865 413 3947 497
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
rect 2419 591 2491 675
rect 2521 591 2627 675
rect 2657 591 2782 675
rect 2812 591 3039 675
rect 3069 591 3156 675
rect 3098 591 3180 675
rect 3210 591 3349 675
rect 3379 591 3589 675
rect 3619 591 3725 675
rect 3753 591 3835 675
rect 3755 591 3811 675
rect 3865 591 3947 675
rect 4022 591 4103 791
rect 4133 591 4215 791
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
rect 2491 47 2521 131
rect 2627 47 2657 119
rect 2782 47 2812 119
rect 3039 47 3069 131
rect 3180 47 3210 131
rect 3349 47 3379 119
rect 3589 47 3619 119
rect 3725 47 3755 131
rect 3835 47 3865 131
rect 4103 47 4133 177
rect 2171 911 2201 1041
rect 4103 911 4133 1041
rect 559 957 589 1041
rect 1107 957 1137 1041
rect 1248 957 1278 1041
rect 1793 957 1823 1041
rect 1903 957 1933 1041
rect 2491 957 2521 1041
rect 3039 957 3069 1041
rect 3180 957 3210 1041
rect 3725 957 3755 1041
rect 3835 957 3865 1041
rect 695 969 725 1041
rect 850 969 880 1041
rect 1417 969 1447 1041
rect 1657 969 1687 1041
rect 2627 969 2657 1041
rect 2782 969 2812 1041
rect 3349 969 3379 1041
rect 3589 969 3619 1041
<< scpmoshvt >>
rect 2171 297 2201 497
rect 4103 297 4133 497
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
rect 2491 413 2521 497
rect 2627 413 2657 497
rect 2782 413 2812 497
rect 3039 413 3069 497
rect 3180 413 3210 497
rect 3349 413 3379 497
rect 3589 413 3619 497
rect 3725 413 3755 497
rect 3835 413 3865 497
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
rect 2491 591 2521 675
rect 2627 591 2657 675
rect 2782 591 2812 675
rect 3039 591 3069 675
rect 3180 591 3210 675
rect 3349 591 3379 675
rect 3589 591 3619 675
rect 3725 591 3755 675
rect 3835 591 3865 675
rect 4103 591 4133 791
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
rect 2431 67 2465 101
rect 2557 67 2591 101
rect 2711 67 2745 101
rect 2952 67 2986 101
rect 3110 67 3144 101
rect 3110 67 3144 101
rect 3261 67 3295 101
rect 3501 67 3535 101
rect 3655 67 3689 101
rect 3765 67 3799 101
rect 3765 67 3799 101
rect 3901 67 3935 101
rect 4034 67 4068 101
rect 4169 67 4203 101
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
rect 2431 987 2465 1021
rect 2557 987 2591 1021
rect 2711 987 2745 1021
rect 2952 987 2986 1021
rect 3110 987 3144 1021
rect 3110 987 3144 1021
rect 3261 987 3295 1021
rect 3501 987 3535 1021
rect 3655 987 3689 1021
rect 3765 987 3799 1021
rect 3765 987 3799 1021
rect 3901 987 3935 1021
rect 4034 987 4068 1021
rect 4169 987 4203 1021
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
rect 2431 442 2465 476
rect 2557 442 2591 476
rect 2711 442 2745 476
rect 2952 442 2986 476
rect 3110 442 3144 476
rect 3110 442 3144 476
rect 3261 442 3295 476
rect 3501 442 3535 476
rect 3655 442 3689 476
rect 3765 442 3799 476
rect 3765 442 3799 476
rect 3901 442 3935 476
rect 4034 442 4068 476
rect 4169 442 4203 476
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
rect 2431 612 2465 646
rect 2557 612 2591 646
rect 2711 612 2745 646
rect 2952 612 2986 646
rect 3110 612 3144 646
rect 3110 612 3144 646
rect 3261 612 3295 646
rect 3501 612 3535 646
rect 3655 612 3689 646
rect 3765 612 3799 646
rect 3765 612 3799 646
rect 3901 612 3935 646
rect 4034 612 4068 646
rect 4169 612 4203 646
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
rect 2491 21 2521 47
rect 2627 21 2657 47
rect 2782 21 2812 47
rect 3039 21 3069 47
rect 3180 21 3210 47
rect 3349 21 3379 47
rect 3589 21 3619 47
rect 3725 21 3755 47
rect 3835 21 3865 47
rect 4103 21 4133 47
rect 695 119 725 207
rect 850 119 880 207
rect 1417 119 1447 207
rect 1657 119 1687 207
rect 2627 119 2657 207
rect 2782 119 2812 207
rect 3349 119 3379 207
rect 3589 119 3619 207
rect 122 131 152 413
rect 207 131 237 413
rect 559 131 589 413
rect 1107 131 1137 413
rect 1248 131 1278 413
rect 1793 131 1823 413
rect 1903 131 1933 413
rect 2491 131 2521 413
rect 3039 131 3069 413
rect 3180 131 3210 413
rect 3725 131 3755 413
rect 3835 131 3865 413
rect 683 141 737 207
rect 838 141 892 207
rect 1405 141 1459 207
rect 1645 141 1699 207
rect 2615 141 2669 207
rect 2770 141 2824 207
rect 3337 141 3391 207
rect 3577 141 3631 207
rect 195 153 249 219
rect 547 153 601 219
rect 1095 153 1149 219
rect 1236 153 1290 219
rect 2479 153 2533 219
rect 3027 153 3081 219
rect 3168 153 3222 219
rect 2171 177 2201 297
rect 4103 177 4133 297
rect 2159 200 2213 266
rect 4091 200 4145 266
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
rect 2615 316 2669 382
rect 2627 316 2657 413
rect 2770 316 2824 382
rect 2782 316 2812 413
rect 3337 316 3391 382
rect 3349 316 3379 413
rect 3577 316 3631 382
rect 3589 316 3619 413
rect 3713 316 3767 382
rect 3823 316 3877 382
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
rect 2491 497 2521 523
rect 2627 497 2657 523
rect 2782 497 2812 523
rect 3039 497 3069 523
rect 3180 497 3210 523
rect 3349 497 3379 523
rect 3589 497 3619 523
rect 3725 497 3755 523
rect 3835 497 3865 523
rect 4103 497 4133 523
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
rect 2491 565 2521 591
rect 2627 565 2657 591
rect 2782 565 2812 591
rect 3039 565 3069 591
rect 3180 565 3210 591
rect 3349 565 3379 591
rect 3589 565 3619 591
rect 3725 565 3755 591
rect 3835 565 3865 591
rect 4103 565 4133 591
rect 559 675 589 957
rect 695 675 725 772
rect 850 675 880 772
rect 1107 675 1137 957
rect 1248 675 1278 957
rect 1417 675 1447 772
rect 1657 675 1687 772
rect 1793 675 1823 957
rect 1903 675 1933 957
rect 2491 675 2521 957
rect 2627 675 2657 772
rect 2782 675 2812 772
rect 3039 675 3069 957
rect 3180 675 3210 957
rect 3349 675 3379 772
rect 3589 675 3619 772
rect 3725 675 3755 957
rect 3835 675 3865 957
rect 683 706 737 772
rect 838 706 892 772
rect 1405 706 1459 772
rect 1645 706 1699 772
rect 1781 706 1835 772
rect 1891 706 1945 772
rect 2615 706 2669 772
rect 2770 706 2824 772
rect 3337 706 3391 772
rect 3577 706 3631 772
rect 3713 706 3767 772
rect 3823 706 3877 772
rect 2171 791 2201 911
rect 4103 791 4133 911
rect 2159 822 2213 888
rect 4091 822 4145 888
rect 547 869 601 935
rect 1095 869 1149 935
rect 1236 869 1290 935
rect 2479 869 2533 935
rect 3027 869 3081 935
rect 3168 869 3222 935
rect 683 881 737 947
rect 695 881 725 969
rect 838 881 892 947
rect 850 881 880 969
rect 1405 881 1459 947
rect 1417 881 1447 969
rect 1645 881 1699 947
rect 1657 881 1687 969
rect 2615 881 2669 947
rect 2627 881 2657 969
rect 2770 881 2824 947
rect 2782 881 2812 969
rect 3337 881 3391 947
rect 3349 881 3379 969
rect 3577 881 3631 947
rect 3589 881 3619 969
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
rect 2491 1041 2521 1067
rect 2627 1041 2657 1067
rect 2782 1041 2812 1067
rect 3039 1041 3069 1067
rect 3180 1041 3210 1067
rect 3349 1041 3379 1067
rect 3589 1041 3619 1067
rect 3725 1041 3755 1067
rect 3835 1041 3865 1067
rect 4103 1041 4133 1067
<< polycont >>
rect 693 157 727 191
rect 848 157 882 191
rect 1415 157 1449 191
rect 1655 157 1689 191
rect 2625 157 2659 191
rect 2780 157 2814 191
rect 3347 157 3381 191
rect 3587 157 3621 191
rect 205 169 239 203
rect 557 169 591 203
rect 1105 169 1139 203
rect 1246 169 1280 203
rect 2489 169 2523 203
rect 3037 169 3071 203
rect 3178 169 3212 203
rect 2169 216 2203 250
rect 4101 216 4135 250
rect 120 332 154 366
rect 693 332 727 366
rect 848 332 882 366
rect 1415 332 1449 366
rect 1655 332 1689 366
rect 1791 332 1825 366
rect 1901 332 1935 366
rect 2625 332 2659 366
rect 2780 332 2814 366
rect 3347 332 3381 366
rect 3587 332 3621 366
rect 3723 332 3757 366
rect 3833 332 3867 366
rect 693 722 727 756
rect 848 722 882 756
rect 1415 722 1449 756
rect 1655 722 1689 756
rect 1791 722 1825 756
rect 1901 722 1935 756
rect 2625 722 2659 756
rect 2780 722 2814 756
rect 3347 722 3381 756
rect 3587 722 3621 756
rect 3723 722 3757 756
rect 3833 722 3867 756
rect 2169 838 2203 872
rect 4101 838 4135 872
rect 557 885 591 919
rect 1105 885 1139 919
rect 1246 885 1280 919
rect 2489 885 2523 919
rect 3037 885 3071 919
rect 3178 885 3212 919
rect 693 897 727 931
rect 848 897 882 931
rect 1415 897 1449 931
rect 1655 897 1689 931
rect 2625 897 2659 931
rect 2780 897 2814 931
rect 3347 897 3381 931
rect 3587 897 3621 931
<< locali >>
rect 0 -17 4324 17
rect 163 0 197 117
rect 163 0 197 117
rect 499 0 533 117
rect 1178 0 1212 117
rect 1178 0 1212 117
rect 1833 0 1867 117
rect 1833 0 1867 117
rect 2102 0 2136 117
rect 2431 0 2465 117
rect 3110 0 3144 117
rect 3110 0 3144 117
rect 3765 0 3799 117
rect 3765 0 3799 117
rect 4034 0 4068 117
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
rect 2557 51 2591 492
rect 2557 51 2591 492
rect 2711 51 2745 492
rect 2711 51 2745 492
rect 2952 51 2986 492
rect 2952 51 2986 492
rect 3261 51 3295 492
rect 3261 51 3295 492
rect 3501 51 3535 492
rect 3501 51 3535 492
rect 3655 51 3689 492
rect 3655 51 3689 492
rect 3901 51 3935 492
rect 3901 51 3935 492
rect 4169 51 4203 492
rect 4169 51 4203 492
rect 1246 85 1280 203
rect 1901 85 1935 366
rect 3178 85 3212 203
rect 3833 85 3867 366
rect 693 141 727 207
rect 848 141 882 207
rect 1415 141 1449 207
rect 1415 141 1535 207
rect 1655 141 1689 207
rect 2625 141 2659 207
rect 2780 141 2814 207
rect 3347 141 3381 207
rect 3347 141 3467 207
rect 3587 141 3621 207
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
rect 2421 153 2523 219
rect 2421 153 2455 391
rect 2489 153 2523 219
rect 2625 153 2659 191
rect 2881 153 2915 391
rect 3037 153 3071 219
rect 3178 153 3212 219
rect 3433 153 3467 391
rect 3587 153 3621 191
rect 848 157 882 255
rect 2780 157 2814 255
rect 1105 169 1139 459
rect 3037 169 3071 459
rect 1969 200 2203 266
rect 2169 200 2203 266
rect 3901 200 4135 266
rect 4101 200 4135 266
rect 1791 221 1825 366
rect 3723 221 3757 366
rect 120 289 154 366
rect 1415 289 1449 366
rect 3347 289 3381 366
rect 120 316 154 382
rect 693 316 727 382
rect 848 316 882 382
rect 848 316 983 382
rect 1415 316 1449 382
rect 1655 316 1689 382
rect 1791 316 1825 382
rect 1901 316 1935 382
rect 2625 316 2659 382
rect 2780 316 2814 382
rect 2780 316 2915 382
rect 3347 316 3381 382
rect 3587 316 3621 382
rect 3723 316 3757 382
rect 3833 316 3867 382
rect 693 332 727 391
rect 1655 332 1689 391
rect 2625 332 2659 391
rect 3587 332 3621 391
rect 163 426 197 544
rect 163 426 197 544
rect 499 426 533 544
rect 1178 426 1212 544
rect 1178 426 1212 544
rect 1833 426 1867 544
rect 1833 426 1867 544
rect 2102 426 2136 544
rect 2431 426 2465 544
rect 3110 426 3144 544
rect 3110 426 3144 544
rect 3765 426 3799 544
rect 3765 426 3799 544
rect 4034 426 4068 544
rect 52 476 86 561
rect 290 476 324 561
rect 52 527 86 935
rect 120 527 256 561
rect 290 527 324 731
rect 358 527 4324 561
rect 499 544 533 662
rect 1178 544 1212 662
rect 1178 544 1212 662
rect 1833 544 1867 662
rect 1833 544 1867 662
rect 2102 544 2136 662
rect 2431 544 2465 662
rect 3110 544 3144 662
rect 3110 544 3144 662
rect 3765 544 3799 662
rect 3765 544 3799 662
rect 4034 544 4068 662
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
rect 2557 596 2591 1037
rect 2557 596 2591 1037
rect 2711 596 2745 1037
rect 2711 596 2745 1037
rect 2952 596 2986 1037
rect 2952 596 2986 1037
rect 3261 596 3295 1037
rect 3261 596 3295 1037
rect 3501 596 3535 1037
rect 3501 596 3535 1037
rect 3655 596 3689 1037
rect 3655 596 3689 1037
rect 3901 596 3935 1037
rect 3901 596 3935 1037
rect 4169 596 4203 1037
rect 4169 596 4203 1037
rect 1105 629 1139 919
rect 3037 629 3071 919
rect 489 697 523 935
rect 693 697 727 756
rect 949 697 983 935
rect 1501 697 1535 935
rect 1655 697 1689 756
rect 2421 697 2455 935
rect 2625 697 2659 756
rect 2881 697 2915 935
rect 3433 697 3467 935
rect 3587 697 3621 756
rect 693 706 727 772
rect 848 706 882 772
rect 848 706 983 772
rect 1415 706 1449 772
rect 1655 706 1689 772
rect 1791 706 1825 772
rect 1901 706 1935 772
rect 2625 706 2659 772
rect 2780 706 2814 772
rect 2780 706 2915 772
rect 3347 706 3381 772
rect 3587 706 3621 772
rect 3723 706 3757 772
rect 3833 706 3867 772
rect 1415 722 1449 799
rect 1791 722 1825 867
rect 1901 722 1935 1003
rect 3347 722 3381 799
rect 3723 722 3757 867
rect 3833 722 3867 1003
rect 1969 822 2203 888
rect 2169 822 2203 888
rect 3901 822 4135 888
rect 4101 822 4135 888
rect 848 833 882 931
rect 2780 833 2814 931
rect 489 869 591 935
rect 557 869 591 935
rect 1105 869 1139 935
rect 1246 869 1280 935
rect 2421 869 2523 935
rect 2489 869 2523 935
rect 3037 869 3071 935
rect 3178 869 3212 935
rect 693 881 727 947
rect 848 881 882 947
rect 1415 881 1449 947
rect 1415 881 1535 947
rect 1655 881 1689 947
rect 2625 881 2659 947
rect 2780 881 2814 947
rect 3347 881 3381 947
rect 3347 881 3467 947
rect 3587 881 3621 947
rect 1246 885 1280 1003
rect 3178 885 3212 1003
rect 693 897 727 935
rect 1655 897 1689 935
rect 2625 897 2659 935
rect 3587 897 3621 935
rect 499 971 533 1088
rect 1178 971 1212 1088
rect 1178 971 1212 1088
rect 1833 971 1867 1088
rect 1833 971 1867 1088
rect 2102 971 2136 1088
rect 2431 971 2465 1088
rect 3110 971 3144 1088
rect 3110 971 3144 1088
rect 3765 971 3799 1088
rect 3765 971 3799 1088
rect 4034 971 4068 1088
rect 0 1071 4324 1105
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
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
rect 4077 -17 4111 17
rect 4169 -17 4203 17
rect 4261 -17 4295 17
rect 779 85 813 119
rect 1246 85 1280 119
rect 1569 85 1603 119
rect 1901 85 1935 119
rect 2711 85 2745 119
rect 3178 85 3212 119
rect 3501 85 3535 119
rect 3833 85 3867 119
rect 52 153 86 187
rect 693 153 727 187
rect 949 153 983 187
rect 1655 153 1689 187
rect 2625 153 2659 187
rect 2881 153 2915 187
rect 3587 153 3621 187
rect 848 221 882 255
rect 1501 221 1535 255
rect 1791 221 1825 255
rect 1969 221 2003 255
rect 2780 221 2814 255
rect 3433 221 3467 255
rect 3723 221 3757 255
rect 3901 221 3935 255
rect 120 289 154 323
rect 397 289 431 323
rect 949 289 983 323
rect 1415 289 1449 323
rect 2881 289 2915 323
rect 3347 289 3381 323
rect 290 357 324 391
rect 693 357 727 391
rect 1501 357 1535 391
rect 1655 357 1689 391
rect 2625 357 2659 391
rect 3433 357 3467 391
rect 3587 357 3621 391
rect 1105 425 1139 459
rect 1329 425 1363 459
rect 3037 425 3071 459
rect 3261 425 3295 459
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
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 3709 527 3743 561
rect 3801 527 3835 561
rect 3893 527 3927 561
rect 3985 527 4019 561
rect 4077 527 4111 561
rect 4169 527 4203 561
rect 4261 527 4295 561
rect 1105 629 1139 663
rect 1329 629 1363 663
rect 3037 629 3071 663
rect 3261 629 3295 663
rect 290 697 324 731
rect 693 697 727 731
rect 1501 697 1535 731
rect 1655 697 1689 731
rect 2625 697 2659 731
rect 3433 697 3467 731
rect 3587 697 3621 731
rect 949 765 983 799
rect 1415 765 1449 799
rect 2881 765 2915 799
rect 3347 765 3381 799
rect 848 833 882 867
rect 1501 833 1535 867
rect 1791 833 1825 867
rect 1969 833 2003 867
rect 2780 833 2814 867
rect 3433 833 3467 867
rect 3723 833 3757 867
rect 3901 833 3935 867
rect 52 901 86 935
rect 693 901 727 935
rect 949 901 983 935
rect 1655 901 1689 935
rect 2625 901 2659 935
rect 2881 901 2915 935
rect 3587 901 3621 935
rect 779 969 813 1003
rect 1246 969 1280 1003
rect 1569 969 1603 1003
rect 1901 969 1935 1003
rect 2711 969 2745 1003
rect 3178 969 3212 1003
rect 3501 969 3535 1003
rect 3833 969 3867 1003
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
rect 2421 1071 2455 1105
rect 2513 1071 2547 1105
rect 2605 1071 2639 1105
rect 2697 1071 2731 1105
rect 2789 1071 2823 1105
rect 2881 1071 2915 1105
rect 2973 1071 3007 1105
rect 3065 1071 3099 1105
rect 3157 1071 3191 1105
rect 3249 1071 3283 1105
rect 3341 1071 3375 1105
rect 3433 1071 3467 1105
rect 3525 1071 3559 1105
rect 3617 1071 3651 1105
rect 3709 1071 3743 1105
rect 3801 1071 3835 1105
rect 3893 1071 3927 1105
rect 3985 1071 4019 1105
rect 4077 1071 4111 1105
rect 4169 1071 4203 1105
rect 4261 1071 4295 1105
<< metal1 >>
rect 0 -48 4324 48
rect 767 79 825 125
rect 1234 79 1292 125
rect 1557 79 1615 125
rect 1889 79 1947 125
rect 2699 79 2757 125
rect 3166 79 3224 125
rect 3489 79 3547 125
rect 3821 79 3879 125
rect 767 88 1292 116
rect 1557 88 1947 116
rect 2699 88 3224 116
rect 3489 88 3879 116
rect 40 147 98 193
rect 681 147 739 193
rect 937 147 995 193
rect 1643 147 1701 193
rect 2613 147 2671 193
rect 2869 147 2927 193
rect 3575 147 3633 193
rect 14 156 446 184
rect 14 156 4310 184
rect 474 156 2378 184
rect 2406 156 4310 184
rect 836 215 894 261
rect 1489 215 1547 261
rect 1779 215 1837 261
rect 1957 215 2015 261
rect 2768 215 2826 261
rect 3421 215 3479 261
rect 3711 215 3769 261
rect 3889 215 3947 261
rect 836 224 1547 252
rect 1779 224 2015 252
rect 2768 224 3479 252
rect 3711 224 3947 252
rect 108 283 166 329
rect 385 283 443 329
rect 937 283 995 329
rect 1403 283 1461 329
rect 2869 283 2927 329
rect 3335 283 3393 329
rect 108 292 443 320
rect 937 292 1461 320
rect 2869 292 3393 320
rect 278 351 336 397
rect 681 351 739 397
rect 1489 351 1547 397
rect 1643 351 1701 397
rect 2613 351 2671 397
rect 3421 351 3479 397
rect 3575 351 3633 397
rect 14 360 446 388
rect 14 360 4310 388
rect 474 360 2378 388
rect 2406 360 4310 388
rect 1093 419 1151 465
rect 1317 419 1375 465
rect 3025 419 3083 465
rect 3249 419 3307 465
rect 1093 428 1375 456
rect 3025 428 3307 456
rect 0 496 4324 592
rect 1093 623 1151 669
rect 1317 623 1375 669
rect 3025 623 3083 669
rect 3249 623 3307 669
rect 1093 632 1375 660
rect 3025 632 3307 660
rect 278 691 336 737
rect 681 691 739 737
rect 1489 691 1547 737
rect 1643 691 1701 737
rect 2613 691 2671 737
rect 3421 691 3479 737
rect 3575 691 3633 737
rect 14 700 4310 728
rect 474 700 2378 728
rect 2406 700 4310 728
rect 937 759 995 805
rect 1403 759 1461 805
rect 2869 759 2927 805
rect 3335 759 3393 805
rect 937 768 1461 796
rect 2869 768 3393 796
rect 836 827 894 873
rect 1489 827 1547 873
rect 1779 827 1837 873
rect 1957 827 2015 873
rect 2768 827 2826 873
rect 3421 827 3479 873
rect 3711 827 3769 873
rect 3889 827 3947 873
rect 836 836 1547 864
rect 1779 836 2015 864
rect 2768 836 3479 864
rect 3711 836 3947 864
rect 40 895 98 941
rect 681 895 739 941
rect 937 895 995 941
rect 1643 895 1701 941
rect 2613 895 2671 941
rect 2869 895 2927 941
rect 3575 895 3633 941
rect 14 904 4310 932
rect 474 904 2378 932
rect 2406 904 4310 932
rect 767 963 825 1009
rect 1234 963 1292 1009
rect 1557 963 1615 1009
rect 1889 963 1947 1009
rect 2699 963 2757 1009
rect 3166 963 3224 1009
rect 3489 963 3547 1009
rect 3821 963 3879 1009
rect 767 972 1292 1000
rect 1557 972 1947 1000
rect 2699 972 3224 1000
rect 3489 972 3879 1000
rect 0 1040 4324 1136
<< labels >>
flabel metal1 s 121 -17 155 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell s 121 -17 155 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel metal1 s 121 1071 155 1105 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional
flabel pwell s 121 1071 155 1105 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 121 527 155 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 121 527 155 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional
flabel locali s 397 153 431 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 D0
port 2 nsew signal input
flabel locali s 2237 85 2271 119 0 FreeSans 200 0 0 0 Q0
port 10 nsew signal output
flabel locali s 2421 153 2455 187 0 FreeSans 200 0 0 0 D1
port 3 nsew signal input
flabel locali s 4169 85 4203 119 0 FreeSans 200 0 0 0 Q1
port 11 nsew signal output
flabel locali s 489 901 523 935 0 FreeSans 200 0 0 0 D2
port 4 nsew signal input
flabel locali s 2237 969 2271 1003 0 FreeSans 200 0 0 0 Q2
port 12 nsew signal output
flabel locali s 2421 901 2455 935 0 FreeSans 200 0 0 0 D3
port 5 nsew signal input
flabel locali s 4169 969 4203 1003 0 FreeSans 200 0 0 0 Q3
port 13 nsew signal output
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__mbdfxtp4_1.cdl
string FIXED_BBOX 0 0 4324 1088
string LEFclass CORE
string LEFsite gorvel_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 4324 203 0 885 4324 1126
string MASKHINTS_PSDM 0 272 4324 582 0 506 4324 816
string MASKHINTS_HVTP 0 261 4324 544 0 544 4324 827
<< end >>
