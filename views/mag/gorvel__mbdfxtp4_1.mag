magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
<< nwell >>
rect -38 261 3994 827
<< pwell >>
rect 121 -17 155 34
rect 83 34 3873 203
rect 83 885 3873 1054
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
rect 2236 47 2311 131
rect 2341 47 2447 119
rect 2341 47 2391 131
rect 2477 47 2739 119
rect 2769 47 2880 119
rect 2830 47 2880 131
rect 2910 47 2983 131
rect 2925 47 3010 131
rect 3040 47 3163 119
rect 3040 47 3090 131
rect 3193 47 3436 119
rect 3466 47 3595 119
rect 3545 47 3595 177
rect 3625 47 3707 177
rect 3761 47 3817 131
rect 3847 47 3929 131
rect 1797 911 1847 1041
rect 1877 911 1959 1041
rect 3545 911 3595 1041
rect 3625 911 3707 1041
rect 488 957 563 1041
rect 593 957 643 1041
rect 1082 957 1132 1041
rect 1162 957 1235 1041
rect 1177 957 1262 1041
rect 1292 957 1342 1041
rect 2013 957 2069 1041
rect 2099 957 2181 1041
rect 2236 957 2311 1041
rect 2341 957 2391 1041
rect 2830 957 2880 1041
rect 2910 957 2983 1041
rect 2925 957 3010 1041
rect 3040 957 3090 1041
rect 3761 957 3817 1041
rect 3847 957 3929 1041
rect 593 969 699 1041
rect 729 969 991 1041
rect 1021 969 1132 1041
rect 1292 969 1415 1041
rect 1445 969 1688 1041
rect 1718 969 1847 1041
rect 2341 969 2447 1041
rect 2477 969 2739 1041
rect 2769 969 2880 1041
rect 3040 969 3163 1041
rect 3193 969 3436 1041
rect 3466 969 3595 1041
<< pdiff >>
rect 1797 297 1847 497
rect 1877 297 1959 497
rect 3545 297 3595 497
rect 3625 297 3707 497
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
rect 2236 413 2311 497
rect 2341 413 2447 497
rect 2477 413 2739 497
rect 2769 413 2880 497
rect 2910 413 2983 497
rect 2925 413 3010 497
rect 3040 413 3163 497
rect 3193 413 3436 497
rect 3466 413 3595 497
rect 3761 413 3817 497
rect 3847 413 3929 497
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
rect 2236 591 2311 675
rect 2341 591 2447 675
rect 2477 591 2739 675
rect 2769 591 2880 675
rect 2910 591 2983 675
rect 2925 591 3010 675
rect 3040 591 3163 675
rect 3193 591 3436 675
rect 3466 591 3595 675
rect 3545 591 3595 791
rect 3625 591 3707 791
rect 3761 591 3817 675
rect 3847 591 3929 675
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
rect 2311 47 2341 131
rect 2447 47 2477 119
rect 2739 47 2769 119
rect 2880 47 2910 131
rect 3010 47 3040 131
rect 3163 47 3193 119
rect 3436 47 3466 119
rect 3595 47 3625 177
rect 3817 47 3847 131
rect 1847 911 1877 1041
rect 3595 911 3625 1041
rect 563 957 593 1041
rect 1132 957 1162 1041
rect 1262 957 1292 1041
rect 2069 957 2099 1041
rect 2311 957 2341 1041
rect 2880 957 2910 1041
rect 3010 957 3040 1041
rect 3817 957 3847 1041
rect 699 969 729 1041
rect 991 969 1021 1041
rect 1415 969 1445 1041
rect 1688 969 1718 1041
rect 2447 969 2477 1041
rect 2739 969 2769 1041
rect 3163 969 3193 1041
rect 3436 969 3466 1041
<< scpmoshvt >>
rect 1847 297 1877 497
rect 3595 297 3625 497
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
rect 2311 413 2341 497
rect 2447 413 2477 497
rect 2739 413 2769 497
rect 2880 413 2910 497
rect 3010 413 3040 497
rect 3163 413 3193 497
rect 3436 413 3466 497
rect 3817 413 3847 497
rect 563 591 593 675
rect 699 591 729 675
rect 991 591 1021 675
rect 1132 591 1162 675
rect 1262 591 1292 675
rect 1415 591 1445 675
rect 1688 591 1718 675
rect 1847 591 1877 791
rect 2069 591 2099 675
rect 2311 591 2341 675
rect 2447 591 2477 675
rect 2739 591 2769 675
rect 2880 591 2910 675
rect 3010 591 3040 675
rect 3163 591 3193 675
rect 3436 591 3466 675
rect 3595 591 3625 791
rect 3817 591 3847 675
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
rect 2248 67 2282 101
rect 2377 67 2411 101
rect 2537 67 2571 101
rect 2810 67 2844 101
rect 2937 67 2971 101
rect 2937 67 2971 101
rect 3076 67 3110 101
rect 3335 67 3369 101
rect 3525 67 3559 101
rect 3661 67 3695 101
rect 3773 67 3807 101
rect 3883 67 3917 101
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
rect 2248 987 2282 1021
rect 2377 987 2411 1021
rect 2537 987 2571 1021
rect 2810 987 2844 1021
rect 2937 987 2971 1021
rect 2937 987 2971 1021
rect 3076 987 3110 1021
rect 3335 987 3369 1021
rect 3525 987 3559 1021
rect 3661 987 3695 1021
rect 3773 987 3807 1021
rect 3883 987 3917 1021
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
rect 2248 442 2282 476
rect 2377 442 2411 476
rect 2537 442 2571 476
rect 2810 442 2844 476
rect 2937 442 2971 476
rect 2937 442 2971 476
rect 3076 442 3110 476
rect 3335 442 3369 476
rect 3525 442 3559 476
rect 3661 442 3695 476
rect 3773 442 3807 476
rect 3883 442 3917 476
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
rect 2248 612 2282 646
rect 2377 612 2411 646
rect 2537 612 2571 646
rect 2810 612 2844 646
rect 2937 612 2971 646
rect 2937 612 2971 646
rect 3076 612 3110 646
rect 3335 612 3369 646
rect 3525 612 3559 646
rect 3661 612 3695 646
rect 3773 612 3807 646
rect 3883 612 3917 646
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
rect 2311 21 2341 47
rect 2447 21 2477 47
rect 2739 21 2769 47
rect 2880 21 2910 47
rect 3010 21 3040 47
rect 3163 21 3193 47
rect 3436 21 3466 47
rect 3595 21 3625 47
rect 3817 21 3847 47
rect 699 119 729 207
rect 991 119 1021 219
rect 1415 119 1445 207
rect 1688 119 1718 265
rect 2447 119 2477 207
rect 2739 119 2769 219
rect 3163 119 3193 207
rect 3436 119 3466 265
rect 185 131 215 413
rect 274 131 304 413
rect 563 131 593 413
rect 1132 131 1162 413
rect 1262 131 1292 413
rect 2069 131 2099 413
rect 2311 131 2341 413
rect 2880 131 2910 413
rect 3010 131 3040 413
rect 3817 131 3847 413
rect 687 141 741 207
rect 1403 141 1457 207
rect 2435 141 2489 207
rect 3151 141 3205 207
rect 173 153 227 219
rect 551 153 605 219
rect 979 153 1033 219
rect 1120 153 1174 219
rect 2057 153 2111 219
rect 2299 153 2353 219
rect 2727 153 2781 219
rect 2868 153 2922 219
rect 3805 153 3859 219
rect 1847 177 1877 297
rect 3595 177 3625 297
rect 1676 199 1730 265
rect 3424 199 3478 265
rect 1835 200 1889 266
rect 3583 200 3637 266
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
rect 2435 316 2489 382
rect 2447 316 2477 413
rect 2727 316 2781 382
rect 2739 316 2769 413
rect 2998 316 3052 382
rect 3151 316 3205 382
rect 3163 316 3193 413
rect 3424 316 3478 382
rect 3436 316 3466 413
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
rect 2311 497 2341 523
rect 2447 497 2477 523
rect 2739 497 2769 523
rect 2880 497 2910 523
rect 3010 497 3040 523
rect 3163 497 3193 523
rect 3436 497 3466 523
rect 3595 497 3625 523
rect 3817 497 3847 523
rect 563 565 593 591
rect 699 565 729 591
rect 991 565 1021 591
rect 1132 565 1162 591
rect 1262 565 1292 591
rect 1415 565 1445 591
rect 1688 565 1718 591
rect 1847 565 1877 591
rect 2069 565 2099 591
rect 2311 565 2341 591
rect 2447 565 2477 591
rect 2739 565 2769 591
rect 2880 565 2910 591
rect 3010 565 3040 591
rect 3163 565 3193 591
rect 3436 565 3466 591
rect 3595 565 3625 591
rect 3817 565 3847 591
rect 563 675 593 957
rect 699 675 729 772
rect 991 675 1021 772
rect 1132 675 1162 957
rect 1262 675 1292 957
rect 1415 675 1445 772
rect 1688 675 1718 772
rect 2069 675 2099 957
rect 2311 675 2341 957
rect 2447 675 2477 772
rect 2739 675 2769 772
rect 2880 675 2910 957
rect 3010 675 3040 957
rect 3163 675 3193 772
rect 3436 675 3466 772
rect 3817 675 3847 957
rect 687 706 741 772
rect 979 706 1033 772
rect 1250 706 1304 772
rect 1403 706 1457 772
rect 1676 706 1730 772
rect 2435 706 2489 772
rect 2727 706 2781 772
rect 2998 706 3052 772
rect 3151 706 3205 772
rect 3424 706 3478 772
rect 1847 791 1877 911
rect 3595 791 3625 911
rect 1835 822 1889 888
rect 3583 822 3637 888
rect 1676 823 1730 889
rect 1688 823 1718 969
rect 3424 823 3478 889
rect 3436 823 3466 969
rect 551 869 605 935
rect 979 869 1033 935
rect 991 869 1021 969
rect 1120 869 1174 935
rect 2057 869 2111 935
rect 2299 869 2353 935
rect 2727 869 2781 935
rect 2739 869 2769 969
rect 2868 869 2922 935
rect 3805 869 3859 935
rect 687 881 741 947
rect 699 881 729 969
rect 1403 881 1457 947
rect 1415 881 1445 969
rect 2435 881 2489 947
rect 2447 881 2477 969
rect 3151 881 3205 947
rect 3163 881 3193 969
rect 563 1041 593 1067
rect 699 1041 729 1067
rect 991 1041 1021 1067
rect 1132 1041 1162 1067
rect 1262 1041 1292 1067
rect 1415 1041 1445 1067
rect 1688 1041 1718 1067
rect 1847 1041 1877 1067
rect 2069 1041 2099 1067
rect 2311 1041 2341 1067
rect 2447 1041 2477 1067
rect 2739 1041 2769 1067
rect 2880 1041 2910 1067
rect 3010 1041 3040 1067
rect 3163 1041 3193 1067
rect 3436 1041 3466 1067
rect 3595 1041 3625 1067
rect 3817 1041 3847 1067
<< polycont >>
rect 697 157 731 191
rect 1413 157 1447 191
rect 2445 157 2479 191
rect 3161 157 3195 191
rect 183 169 217 203
rect 561 169 595 203
rect 989 169 1023 203
rect 1130 169 1164 203
rect 2067 169 2101 203
rect 2309 169 2343 203
rect 2737 169 2771 203
rect 2878 169 2912 203
rect 3815 169 3849 203
rect 1686 215 1720 249
rect 3434 215 3468 249
rect 1845 216 1879 250
rect 3593 216 3627 250
rect 272 332 306 366
rect 697 332 731 366
rect 989 332 1023 366
rect 1260 332 1294 366
rect 1413 332 1447 366
rect 1686 332 1720 366
rect 2445 332 2479 366
rect 2737 332 2771 366
rect 3008 332 3042 366
rect 3161 332 3195 366
rect 3434 332 3468 366
rect 697 722 731 756
rect 989 722 1023 756
rect 1260 722 1294 756
rect 1413 722 1447 756
rect 1686 722 1720 756
rect 2445 722 2479 756
rect 2737 722 2771 756
rect 3008 722 3042 756
rect 3161 722 3195 756
rect 3434 722 3468 756
rect 1845 838 1879 872
rect 3593 838 3627 872
rect 1686 839 1720 873
rect 3434 839 3468 873
rect 561 885 595 919
rect 989 885 1023 919
rect 1130 885 1164 919
rect 2067 885 2101 919
rect 2309 885 2343 919
rect 2737 885 2771 919
rect 2878 885 2912 919
rect 3815 885 3849 919
rect 697 897 731 931
rect 1413 897 1447 931
rect 2445 897 2479 931
rect 3161 897 3195 931
<< locali >>
rect 0 -17 3956 17
rect 230 0 264 117
rect 230 0 264 117
rect 500 0 534 117
rect 1189 0 1223 117
rect 1189 0 1223 117
rect 1913 0 1947 117
rect 2025 0 2059 117
rect 2248 0 2282 117
rect 2937 0 2971 117
rect 2937 0 2971 117
rect 3661 0 3695 117
rect 3773 0 3807 117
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
rect 2377 51 2411 492
rect 2377 51 2411 492
rect 2537 51 2571 492
rect 2537 51 2571 492
rect 2810 51 2844 492
rect 2810 51 2844 492
rect 3076 51 3110 492
rect 3076 51 3110 492
rect 3335 51 3369 492
rect 3335 51 3369 492
rect 3525 51 3559 492
rect 3525 51 3559 492
rect 3883 51 3917 492
rect 3883 51 3917 492
rect 697 141 731 207
rect 1413 141 1447 207
rect 1413 141 1535 207
rect 2445 141 2479 207
rect 3161 141 3195 207
rect 3161 141 3283 207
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
rect 2237 153 2271 391
rect 2309 153 2343 219
rect 2445 153 2479 191
rect 2605 153 2639 391
rect 2737 153 2771 219
rect 2878 153 2912 219
rect 2878 153 3110 219
rect 3249 153 3283 391
rect 3434 153 3468 249
rect 3815 153 3849 219
rect 183 169 217 323
rect 561 169 595 323
rect 989 169 1023 255
rect 2067 169 2101 323
rect 2309 169 2343 323
rect 2737 169 2771 255
rect 3815 169 3849 323
rect 1686 199 1720 265
rect 3434 199 3468 265
rect 1845 200 1879 266
rect 3593 200 3627 266
rect 1845 216 1879 459
rect 3593 216 3627 459
rect 1413 289 1447 366
rect 3161 289 3195 366
rect 272 316 306 382
rect 697 316 731 382
rect 857 316 1023 382
rect 989 316 1023 382
rect 1260 316 1294 382
rect 1413 316 1447 382
rect 1686 316 1720 382
rect 2445 316 2479 382
rect 2605 316 2771 382
rect 2737 316 2771 382
rect 3008 316 3042 382
rect 3161 316 3195 382
rect 3434 316 3468 382
rect 697 332 731 391
rect 1260 332 1294 459
rect 1686 332 1720 391
rect 2445 332 2479 391
rect 3008 332 3042 459
rect 3434 332 3468 391
rect 230 426 264 544
rect 230 426 264 544
rect 500 426 534 544
rect 1189 426 1223 544
rect 1189 426 1223 544
rect 1913 426 1947 544
rect 2025 426 2059 544
rect 2248 426 2282 544
rect 2937 426 2971 544
rect 2937 426 2971 544
rect 3661 426 3695 544
rect 3773 426 3807 544
rect 115 476 149 561
rect 362 476 396 561
rect 0 527 81 561
rect 115 527 149 935
rect 183 527 328 561
rect 362 527 396 731
rect 430 527 3956 561
rect 500 544 534 662
rect 1189 544 1223 662
rect 1189 544 1223 662
rect 1913 544 1947 662
rect 2025 544 2059 662
rect 2248 544 2282 662
rect 2937 544 2971 662
rect 2937 544 2971 662
rect 3661 544 3695 662
rect 3773 544 3807 662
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
rect 2377 596 2411 1037
rect 2377 596 2411 1037
rect 2537 596 2571 1037
rect 2537 596 2571 1037
rect 2810 596 2844 1037
rect 2810 596 2844 1037
rect 3076 596 3110 1037
rect 3076 596 3110 1037
rect 3335 596 3369 1037
rect 3335 596 3369 1037
rect 3525 596 3559 1037
rect 3525 596 3559 1037
rect 3883 596 3917 1037
rect 3883 596 3917 1037
rect 1260 629 1294 756
rect 1845 629 1879 872
rect 3008 629 3042 756
rect 3593 629 3627 872
rect 489 697 523 935
rect 697 697 731 756
rect 857 697 891 935
rect 1501 697 1535 935
rect 1686 697 1720 756
rect 2237 697 2271 935
rect 2445 697 2479 756
rect 2605 697 2639 935
rect 3249 697 3283 935
rect 3434 697 3468 756
rect 697 706 731 772
rect 857 706 1023 772
rect 989 706 1023 772
rect 1260 706 1294 772
rect 1413 706 1447 772
rect 1686 706 1720 772
rect 2445 706 2479 772
rect 2605 706 2771 772
rect 2737 706 2771 772
rect 3008 706 3042 772
rect 3161 706 3195 772
rect 3434 706 3468 772
rect 1413 722 1447 799
rect 3161 722 3195 799
rect 561 765 595 919
rect 2067 765 2101 919
rect 2309 765 2343 919
rect 3815 765 3849 919
rect 1845 822 1879 888
rect 3593 822 3627 888
rect 1686 823 1720 889
rect 3434 823 3468 889
rect 989 833 1023 919
rect 2737 833 2771 919
rect 1686 839 1720 935
rect 3434 839 3468 935
rect 561 869 595 935
rect 989 869 1023 935
rect 1130 869 1164 935
rect 1130 869 1362 935
rect 2067 869 2101 935
rect 2309 869 2343 935
rect 2737 869 2771 935
rect 2878 869 2912 935
rect 2878 869 3110 935
rect 3815 869 3849 935
rect 697 881 731 947
rect 1413 881 1447 947
rect 1413 881 1535 947
rect 2445 881 2479 947
rect 3161 881 3195 947
rect 3161 881 3283 947
rect 697 897 731 935
rect 2445 897 2479 935
rect 500 971 534 1088
rect 1189 971 1223 1088
rect 1189 971 1223 1088
rect 1913 971 1947 1088
rect 2025 971 2059 1088
rect 2248 971 2282 1088
rect 2937 971 2971 1088
rect 2937 971 2971 1088
rect 3661 971 3695 1088
rect 3773 971 3807 1088
rect 0 1071 3956 1105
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
rect 115 153 149 187
rect 272 153 306 187
rect 697 153 731 187
rect 857 153 891 187
rect 1686 153 1720 187
rect 2445 153 2479 187
rect 2605 153 2639 187
rect 3434 153 3468 187
rect 989 221 1023 255
rect 1501 221 1535 255
rect 2737 221 2771 255
rect 3249 221 3283 255
rect 29 289 63 323
rect 183 289 217 323
rect 489 289 523 323
rect 561 289 595 323
rect 857 289 891 323
rect 1413 289 1447 323
rect 1587 289 1621 323
rect 2067 289 2101 323
rect 2237 289 2271 323
rect 2309 289 2343 323
rect 2605 289 2639 323
rect 3161 289 3195 323
rect 3335 289 3369 323
rect 3815 289 3849 323
rect 362 357 396 391
rect 697 357 731 391
rect 1501 357 1535 391
rect 1686 357 1720 391
rect 2445 357 2479 391
rect 3249 357 3283 391
rect 3434 357 3468 391
rect 789 425 823 459
rect 1260 425 1294 459
rect 1845 425 1879 459
rect 2135 425 2169 459
rect 2537 425 2571 459
rect 3008 425 3042 459
rect 3593 425 3627 459
rect 3883 425 3917 459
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
rect 789 629 823 663
rect 1260 629 1294 663
rect 1845 629 1879 663
rect 2135 629 2169 663
rect 2537 629 2571 663
rect 3008 629 3042 663
rect 3593 629 3627 663
rect 3883 629 3917 663
rect 362 697 396 731
rect 697 697 731 731
rect 1501 697 1535 731
rect 1686 697 1720 731
rect 2445 697 2479 731
rect 3249 697 3283 731
rect 3434 697 3468 731
rect 489 765 523 799
rect 561 765 595 799
rect 857 765 891 799
rect 1413 765 1447 799
rect 1587 765 1621 799
rect 2067 765 2101 799
rect 2237 765 2271 799
rect 2309 765 2343 799
rect 2605 765 2639 799
rect 3161 765 3195 799
rect 3335 765 3369 799
rect 3815 765 3849 799
rect 989 833 1023 867
rect 1501 833 1535 867
rect 2737 833 2771 867
rect 3249 833 3283 867
rect 115 901 149 935
rect 697 901 731 935
rect 857 901 891 935
rect 1686 901 1720 935
rect 2445 901 2479 935
rect 2605 901 2639 935
rect 3434 901 3468 935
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
<< metal1 >>
rect 0 -48 3956 48
rect 103 147 161 193
rect 260 147 318 193
rect 685 147 743 193
rect 845 147 903 193
rect 1674 147 1732 193
rect 2433 147 2491 193
rect 2593 147 2651 193
rect 3422 147 3480 193
rect 14 156 446 184
rect 14 156 3942 184
rect 474 156 2194 184
rect 2222 156 3942 184
rect 977 215 1035 261
rect 1489 215 1547 261
rect 2725 215 2783 261
rect 3237 215 3295 261
rect 977 224 1547 252
rect 2725 224 3295 252
rect 17 283 75 329
rect 171 283 229 329
rect 477 283 535 329
rect 477 283 607 329
rect 549 283 607 329
rect 845 283 903 329
rect 1401 283 1459 329
rect 1575 283 1633 329
rect 2055 283 2113 329
rect 2225 283 2283 329
rect 2225 283 2355 329
rect 2297 283 2355 329
rect 2593 283 2651 329
rect 3149 283 3207 329
rect 3323 283 3381 329
rect 3803 283 3861 329
rect 17 292 229 320
rect 477 292 607 320
rect 845 292 1459 320
rect 1575 292 2113 320
rect 2225 292 2355 320
rect 2593 292 3207 320
rect 3323 292 3861 320
rect 350 351 408 397
rect 685 351 743 397
rect 1489 351 1547 397
rect 1674 351 1732 397
rect 2433 351 2491 397
rect 3237 351 3295 397
rect 3422 351 3480 397
rect 14 360 446 388
rect 14 360 3942 388
rect 474 360 2194 388
rect 2222 360 3942 388
rect 777 419 835 465
rect 1248 419 1306 465
rect 1833 419 1891 465
rect 2123 419 2181 465
rect 2525 419 2583 465
rect 2996 419 3054 465
rect 3581 419 3639 465
rect 3871 419 3929 465
rect 777 428 1306 456
rect 1833 428 2181 456
rect 2525 428 3054 456
rect 3581 428 3929 456
rect 0 496 3956 592
rect 777 623 835 669
rect 1248 623 1306 669
rect 1833 623 1891 669
rect 2123 623 2181 669
rect 2525 623 2583 669
rect 2996 623 3054 669
rect 3581 623 3639 669
rect 3871 623 3929 669
rect 777 632 1306 660
rect 1833 632 2181 660
rect 2525 632 3054 660
rect 3581 632 3929 660
rect 350 691 408 737
rect 685 691 743 737
rect 1489 691 1547 737
rect 1674 691 1732 737
rect 2433 691 2491 737
rect 3237 691 3295 737
rect 3422 691 3480 737
rect 14 700 3942 728
rect 474 700 2194 728
rect 2222 700 3942 728
rect 477 759 535 805
rect 477 759 607 805
rect 549 759 607 805
rect 845 759 903 805
rect 1401 759 1459 805
rect 1575 759 1633 805
rect 2055 759 2113 805
rect 2225 759 2283 805
rect 2225 759 2355 805
rect 2297 759 2355 805
rect 2593 759 2651 805
rect 3149 759 3207 805
rect 3323 759 3381 805
rect 3803 759 3861 805
rect 477 768 607 796
rect 845 768 1459 796
rect 1575 768 2113 796
rect 2225 768 2355 796
rect 2593 768 3207 796
rect 3323 768 3861 796
rect 977 827 1035 873
rect 1489 827 1547 873
rect 2725 827 2783 873
rect 3237 827 3295 873
rect 977 836 1547 864
rect 2725 836 3295 864
rect 103 895 161 941
rect 685 895 743 941
rect 845 895 903 941
rect 1674 895 1732 941
rect 2433 895 2491 941
rect 2593 895 2651 941
rect 3422 895 3480 941
rect 14 904 3942 932
rect 474 904 2194 932
rect 2222 904 3942 932
rect 0 1040 3956 1136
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
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 D0
port 2 nsew signal input
flabel locali s 1777 85 1811 119 0 FreeSans 200 0 0 0 Q0
port 10 nsew signal output
flabel locali s 2237 153 2271 187 0 FreeSans 200 0 0 0 D1
port 3 nsew signal input
flabel locali s 3525 85 3559 119 0 FreeSans 200 0 0 0 Q1
port 11 nsew signal output
flabel locali s 489 901 523 935 0 FreeSans 200 0 0 0 D2
port 4 nsew signal input
flabel locali s 1777 969 1811 1003 0 FreeSans 200 0 0 0 Q2
port 12 nsew signal output
flabel locali s 2237 901 2271 935 0 FreeSans 200 0 0 0 D3
port 5 nsew signal input
flabel locali s 3525 969 3559 1003 0 FreeSans 200 0 0 0 Q3
port 13 nsew signal output
<< properties >>
string GORVEL_GENERATED by gorvel_place from cells/gorvel__mbdfxtp4_1.cdl
string FIXED_BBOX 0 0 3956 1088
string LEFclass CORE
string LEFsite gorvel_dbl
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 3956 203 0 885 3956 1126
string MASKHINTS_PSDM 0 272 3956 582 0 506 3956 816
string MASKHINTS_HVTP 0 261 3956 544 0 544 3956 827
<< end >>
