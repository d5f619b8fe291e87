cd run && stdbuf -oL ngspice -b run.sp
