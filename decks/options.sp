.option seed=1
.option noinit klu method=gear reltol=${reltol} chgtol=${chgtol} trtol=${trtol} abstol=${abstol} gmin=${gmin}
