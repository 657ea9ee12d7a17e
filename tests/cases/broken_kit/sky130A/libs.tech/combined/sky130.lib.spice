* Model library whose tt section includes a file that does not exist, for the
* failed-sweep test of the gm/ID tables
.lib tt
.include models_that_are_not_here.spice
.endl tt
