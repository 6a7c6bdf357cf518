* the tester's reference current, nominal
* Q_rep's eight units carry twice it after trim, as Q1's eight do.
.param reference_nominal=0.435m
