* VIGIL-COMP chain stimulus, written by benches/chain_stimulus.py
* cycle kind differential_input_V
* 0 lead -0.0008
* 1 lead -0.0008
* 2 up -0.0008
* 3 up -0.0007
* 4 up -0.0006
* 5 up -0.0005
* 6 up -0.0004
* 7 up -0.0003
* 8 up -0.0002
* 9 up -0.0001
* 10 up 0
* 11 up 0.0001
* 12 up 0.0002
* 13 up 0.0003
* 14 up 0.0004
* 15 up 0.0005
* 16 up 0.0006
* 17 up 0.0007
* 18 up 0.0008
* 19 down 0.0008
* 20 down 0.0007
* 21 down 0.0006
* 22 down 0.0005
* 23 down 0.0004
* 24 down 0.0003
* 25 down 0.0002
* 26 down 0.0001
* 27 down 0
* 28 down -0.0001
* 29 down -0.0002
* 30 down -0.0003
* 31 down -0.0004
* 32 down -0.0005
* 33 down -0.0006
* 34 down -0.0007
* 35 down -0.0008
* 36 fixed 0.00117
* 37 fixed -0.00117
* 38 fixed 0.00117
* 39 fixed -0.00117
* 40 fixed 0.00117
* 41 fixed -0.00117
* 42 fixed 0.00117
* 43 fixed -0.00117
* 44 fixed 0.00117
* 45 fixed -0.00117
* 46 fixed 0.00117
* 47 fixed -0.00117
* 48 fixed 0.00117
* 49 fixed -0.00117
* 50 fixed 0.00117
* 51 fixed -0.00117
* 52 half_scale 0.3
* 53 half_scale_recovery -0.00117
* 54 half_scale 0.3
* 55 half_scale_recovery_same 0.00117
* 56 half_scale -0.3
* 57 half_scale_recovery 0.00117
* 58 half_scale -0.3
* 59 half_scale_recovery_same -0.00117
* 60 half_scale 0.3
* 61 half_scale_recovery -0.00117
* 62 half_scale 0.3
* 63 half_scale_recovery_same 0.00117
* 64 half_scale -0.3
* 65 half_scale_recovery 0.00117
* 66 half_scale -0.3
* 67 half_scale_recovery_same -0.00117
* 68 full_scale 0.6
* 69 full_scale_recovery -0.00117
* 70 full_scale 0.6
* 71 full_scale_recovery_same 0.00117
* 72 full_scale -0.6
* 73 full_scale_recovery 0.00117
* 74 full_scale -0.6
* 75 full_scale_recovery_same -0.00117
* 76 full_scale 0.6
* 77 full_scale_recovery -0.00117
* 78 full_scale 0.6
* 79 full_scale_recovery_same 0.00117
* 80 full_scale -0.6
* 81 full_scale_recovery 0.00117
* 82 full_scale -0.6
* 83 full_scale_recovery_same -0.00117
vsrcp srcp 0 pwl(
+ 0 0.3
+ 2.500000e-09 0.3 2.550000e-09 0.2996
+ 7.500000e-09 0.2996 7.550000e-09 0.2996
+ 1.250000e-08 0.2996 1.255000e-08 0.2996
+ 1.750000e-08 0.2996 1.755000e-08 0.29965
+ 2.250000e-08 0.29965 2.255000e-08 0.2997
+ 2.750000e-08 0.2997 2.755000e-08 0.29975
+ 3.250000e-08 0.29975 3.255000e-08 0.2998
+ 3.750000e-08 0.2998 3.755000e-08 0.29985
+ 4.250000e-08 0.29985 4.255000e-08 0.2999
+ 4.750000e-08 0.2999 4.755000e-08 0.29995
+ 5.250000e-08 0.29995 5.255000e-08 0.3
+ 5.750000e-08 0.3 5.755000e-08 0.30005
+ 6.250000e-08 0.30005 6.255000e-08 0.3001
+ 6.750000e-08 0.3001 6.755000e-08 0.30015
+ 7.250000e-08 0.30015 7.255000e-08 0.3002
+ 7.750000e-08 0.3002 7.755000e-08 0.30025
+ 8.250000e-08 0.30025 8.255000e-08 0.3003
+ 8.750000e-08 0.3003 8.755000e-08 0.30035
+ 9.250000e-08 0.30035 9.255000e-08 0.3004
+ 9.750000e-08 0.3004 9.755000e-08 0.3004
+ 1.025000e-07 0.3004 1.025500e-07 0.30035
+ 1.075000e-07 0.30035 1.075500e-07 0.3003
+ 1.125000e-07 0.3003 1.125500e-07 0.30025
+ 1.175000e-07 0.30025 1.175500e-07 0.3002
+ 1.225000e-07 0.3002 1.225500e-07 0.30015
+ 1.275000e-07 0.30015 1.275500e-07 0.3001
+ 1.325000e-07 0.3001 1.325500e-07 0.30005
+ 1.375000e-07 0.30005 1.375500e-07 0.3
+ 1.425000e-07 0.3 1.425500e-07 0.29995
+ 1.475000e-07 0.29995 1.475500e-07 0.2999
+ 1.525000e-07 0.2999 1.525500e-07 0.29985
+ 1.575000e-07 0.29985 1.575500e-07 0.2998
+ 1.625000e-07 0.2998 1.625500e-07 0.29975
+ 1.675000e-07 0.29975 1.675500e-07 0.2997
+ 1.725000e-07 0.2997 1.725500e-07 0.29965
+ 1.775000e-07 0.29965 1.775500e-07 0.2996
+ 1.825000e-07 0.2996 1.825500e-07 0.300585
+ 1.875000e-07 0.300585 1.875500e-07 0.299415
+ 1.925000e-07 0.299415 1.925500e-07 0.300585
+ 1.975000e-07 0.300585 1.975500e-07 0.299415
+ 2.025000e-07 0.299415 2.025500e-07 0.300585
+ 2.075000e-07 0.300585 2.075500e-07 0.299415
+ 2.125000e-07 0.299415 2.125500e-07 0.300585
+ 2.175000e-07 0.300585 2.175500e-07 0.299415
+ 2.225000e-07 0.299415 2.225500e-07 0.300585
+ 2.275000e-07 0.300585 2.275500e-07 0.299415
+ 2.325000e-07 0.299415 2.325500e-07 0.300585
+ 2.375000e-07 0.300585 2.375500e-07 0.299415
+ 2.425000e-07 0.299415 2.425500e-07 0.300585
+ 2.475000e-07 0.300585 2.475500e-07 0.299415
+ 2.525000e-07 0.299415 2.525500e-07 0.300585
+ 2.575000e-07 0.300585 2.575500e-07 0.299415
+ 2.625000e-07 0.299415 2.625500e-07 0.45
+ 2.675000e-07 0.45 2.675500e-07 0.299415
+ 2.725000e-07 0.299415 2.725500e-07 0.45
+ 2.775000e-07 0.45 2.775500e-07 0.300585
+ 2.825000e-07 0.300585 2.825500e-07 0.15
+ 2.875000e-07 0.15 2.875500e-07 0.300585
+ 2.925000e-07 0.300585 2.925500e-07 0.15
+ 2.975000e-07 0.15 2.975500e-07 0.299415
+ 3.025000e-07 0.299415 3.025500e-07 0.45
+ 3.075000e-07 0.45 3.075500e-07 0.299415
+ 3.125000e-07 0.299415 3.125500e-07 0.45
+ 3.175000e-07 0.45 3.175500e-07 0.300585
+ 3.225000e-07 0.300585 3.225500e-07 0.15
+ 3.275000e-07 0.15 3.275500e-07 0.300585
+ 3.325000e-07 0.300585 3.325500e-07 0.15
+ 3.375000e-07 0.15 3.375500e-07 0.299415
+ 3.425000e-07 0.299415 3.425500e-07 0.6
+ 3.475000e-07 0.6 3.475500e-07 0.299415
+ 3.525000e-07 0.299415 3.525500e-07 0.6
+ 3.575000e-07 0.6 3.575500e-07 0.300585
+ 3.625000e-07 0.300585 3.625500e-07 0
+ 3.675000e-07 0 3.675500e-07 0.300585
+ 3.725000e-07 0.300585 3.725500e-07 0
+ 3.775000e-07 0 3.775500e-07 0.299415
+ 3.825000e-07 0.299415 3.825500e-07 0.6
+ 3.875000e-07 0.6 3.875500e-07 0.299415
+ 3.925000e-07 0.299415 3.925500e-07 0.6
+ 3.975000e-07 0.6 3.975500e-07 0.300585
+ 4.025000e-07 0.300585 4.025500e-07 0
+ 4.075000e-07 0 4.075500e-07 0.300585
+ 4.125000e-07 0.300585 4.125500e-07 0
+ 4.175000e-07 0 4.175500e-07 0.299415
+ ) td={stimulus_delay}
vsrcn srcn 0 pwl(
+ 0 0.3
+ 2.500000e-09 0.3 2.550000e-09 0.3004
+ 7.500000e-09 0.3004 7.550000e-09 0.3004
+ 1.250000e-08 0.3004 1.255000e-08 0.3004
+ 1.750000e-08 0.3004 1.755000e-08 0.30035
+ 2.250000e-08 0.30035 2.255000e-08 0.3003
+ 2.750000e-08 0.3003 2.755000e-08 0.30025
+ 3.250000e-08 0.30025 3.255000e-08 0.3002
+ 3.750000e-08 0.3002 3.755000e-08 0.30015
+ 4.250000e-08 0.30015 4.255000e-08 0.3001
+ 4.750000e-08 0.3001 4.755000e-08 0.30005
+ 5.250000e-08 0.30005 5.255000e-08 0.3
+ 5.750000e-08 0.3 5.755000e-08 0.29995
+ 6.250000e-08 0.29995 6.255000e-08 0.2999
+ 6.750000e-08 0.2999 6.755000e-08 0.29985
+ 7.250000e-08 0.29985 7.255000e-08 0.2998
+ 7.750000e-08 0.2998 7.755000e-08 0.29975
+ 8.250000e-08 0.29975 8.255000e-08 0.2997
+ 8.750000e-08 0.2997 8.755000e-08 0.29965
+ 9.250000e-08 0.29965 9.255000e-08 0.2996
+ 9.750000e-08 0.2996 9.755000e-08 0.2996
+ 1.025000e-07 0.2996 1.025500e-07 0.29965
+ 1.075000e-07 0.29965 1.075500e-07 0.2997
+ 1.125000e-07 0.2997 1.125500e-07 0.29975
+ 1.175000e-07 0.29975 1.175500e-07 0.2998
+ 1.225000e-07 0.2998 1.225500e-07 0.29985
+ 1.275000e-07 0.29985 1.275500e-07 0.2999
+ 1.325000e-07 0.2999 1.325500e-07 0.29995
+ 1.375000e-07 0.29995 1.375500e-07 0.3
+ 1.425000e-07 0.3 1.425500e-07 0.30005
+ 1.475000e-07 0.30005 1.475500e-07 0.3001
+ 1.525000e-07 0.3001 1.525500e-07 0.30015
+ 1.575000e-07 0.30015 1.575500e-07 0.3002
+ 1.625000e-07 0.3002 1.625500e-07 0.30025
+ 1.675000e-07 0.30025 1.675500e-07 0.3003
+ 1.725000e-07 0.3003 1.725500e-07 0.30035
+ 1.775000e-07 0.30035 1.775500e-07 0.3004
+ 1.825000e-07 0.3004 1.825500e-07 0.299415
+ 1.875000e-07 0.299415 1.875500e-07 0.300585
+ 1.925000e-07 0.300585 1.925500e-07 0.299415
+ 1.975000e-07 0.299415 1.975500e-07 0.300585
+ 2.025000e-07 0.300585 2.025500e-07 0.299415
+ 2.075000e-07 0.299415 2.075500e-07 0.300585
+ 2.125000e-07 0.300585 2.125500e-07 0.299415
+ 2.175000e-07 0.299415 2.175500e-07 0.300585
+ 2.225000e-07 0.300585 2.225500e-07 0.299415
+ 2.275000e-07 0.299415 2.275500e-07 0.300585
+ 2.325000e-07 0.300585 2.325500e-07 0.299415
+ 2.375000e-07 0.299415 2.375500e-07 0.300585
+ 2.425000e-07 0.300585 2.425500e-07 0.299415
+ 2.475000e-07 0.299415 2.475500e-07 0.300585
+ 2.525000e-07 0.300585 2.525500e-07 0.299415
+ 2.575000e-07 0.299415 2.575500e-07 0.300585
+ 2.625000e-07 0.300585 2.625500e-07 0.15
+ 2.675000e-07 0.15 2.675500e-07 0.300585
+ 2.725000e-07 0.300585 2.725500e-07 0.15
+ 2.775000e-07 0.15 2.775500e-07 0.299415
+ 2.825000e-07 0.299415 2.825500e-07 0.45
+ 2.875000e-07 0.45 2.875500e-07 0.299415
+ 2.925000e-07 0.299415 2.925500e-07 0.45
+ 2.975000e-07 0.45 2.975500e-07 0.300585
+ 3.025000e-07 0.300585 3.025500e-07 0.15
+ 3.075000e-07 0.15 3.075500e-07 0.300585
+ 3.125000e-07 0.300585 3.125500e-07 0.15
+ 3.175000e-07 0.15 3.175500e-07 0.299415
+ 3.225000e-07 0.299415 3.225500e-07 0.45
+ 3.275000e-07 0.45 3.275500e-07 0.299415
+ 3.325000e-07 0.299415 3.325500e-07 0.45
+ 3.375000e-07 0.45 3.375500e-07 0.300585
+ 3.425000e-07 0.300585 3.425500e-07 0
+ 3.475000e-07 0 3.475500e-07 0.300585
+ 3.525000e-07 0.300585 3.525500e-07 0
+ 3.575000e-07 0 3.575500e-07 0.299415
+ 3.625000e-07 0.299415 3.625500e-07 0.6
+ 3.675000e-07 0.6 3.675500e-07 0.299415
+ 3.725000e-07 0.299415 3.725500e-07 0.6
+ 3.775000e-07 0.6 3.775500e-07 0.300585
+ 3.825000e-07 0.300585 3.825500e-07 0
+ 3.875000e-07 0 3.875500e-07 0.300585
+ 3.925000e-07 0.300585 3.925500e-07 0
+ 3.975000e-07 0 3.975500e-07 0.299415
+ 4.025000e-07 0.299415 4.025500e-07 0.6
+ 4.075000e-07 0.6 4.075500e-07 0.299415
+ 4.125000e-07 0.299415 4.125500e-07 0.6
+ 4.175000e-07 0.6 4.175500e-07 0.300585
+ ) td={stimulus_delay}
.param stimulus_cycles=84
