# conversion gain over the source emf, 2 x 3.1623 mV at -40 dBm
line=$(python3 -m measure sine if.txt --column 'v(if_p)' --minus 'v(if_n)' --frequency 100e6 --periods 1 --reference 6.3246e-3 --name emf_gain_db)
echo "$line"
python3 -m measure nf rf_hold01.txt --rf-columns inoise_spectrum inoise_spectrum@rf_hold10.txt \
    --if-columns onoise_spectrum@if_hold01.txt onoise_spectrum@if_hold10.txt --gain-db "${line#*= }"
echo "note: nf_dsb_db is an estimate from .noise, since ngspice has no periodic noise analysis"
