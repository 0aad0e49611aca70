# ----------------------------------------------------------------------------
# plot.gp  energy and CLK to Q against driver scale, optima marked
# ----------------------------------------------------------------------------
# gnuplot -e "report='reports/clock_sweep.csv'; out='build/sweep/clock_sweep.png'; bank='...'; corner='...'" plot.gp
set datafile separator ","
set terminal pngcairo size 1200,500 font ",10" noenhanced
set output out
set multiplot layout 1,2 title sprintf("%s at %s", bank, corner)
set xlabel "clock pair scale k"
set key top right
set grid

# variant rows: record,bank,corner,driver,figure,k,value
variants(driver, figure) = sprintf("< awk -F, '$1==\"variant\" && $2==\"%s\" && $3==\"%s\" && $4==\"%s\" && $5==\"%s\" {print $6\",\"$7}' %s", bank, corner, driver, figure, report)
optimum(driver, figure) = sprintf("< awk -F, '$1==\"fit\" && $2==\"%s\" && $3==\"%s\" && $4==\"%s\" && $5==\"%s\" {print $6\",\"$7}' %s", bank, corner, driver, figure, report)
small = "sky130_fd_sc_hd__clkbuf_1"
large = "sky130_fd_sc_hd__clkbuf_16"

set ylabel "energy per clock edge per bit at 10% activity (fJ)"
plot variants(small, "energy_10_fj") using 1:2 with linespoints title "behind clkbuf_1", \
     optimum(small, "energy_10_fj") using 1:2 with points pt 7 ps 2 title "fitted optimum, clkbuf_1", \
     variants(large, "energy_10_fj") using 1:2 with linespoints title "behind clkbuf_16", \
     optimum(large, "energy_10_fj") using 1:2 with points pt 7 ps 2 title "fitted optimum, clkbuf_16"

set ylabel "worst-bit CLK to Q from the driver's input (ps)"
plot variants(small, "clk_to_q_ps") using 1:2 with linespoints title "behind clkbuf_1", \
     optimum(small, "clk_to_q_ps") using 1:2 with points pt 7 ps 2 title "fitted optimum or range end, clkbuf_1", \
     variants(large, "clk_to_q_ps") using 1:2 with linespoints title "behind clkbuf_16", \
     optimum(large, "clk_to_q_ps") using 1:2 with points pt 7 ps 2 title "fitted optimum or range end, clkbuf_16"
unset multiplot
