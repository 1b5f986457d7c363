pfal swing: levels and function of pfal_buf, pfal_and2, pfal_xor2, pfal_mux2 and spare_pfal_and2 on four-phase clocks at T = 100 ns
* written by build/venv/bin/python -m edtile.characterise.benches --out benches

* power clocks of the cells and of their loads, 25 ns ramps
vpc1 pc1 0 PWL(0 0 2.5e-08 0 5e-08 {vdd} 7.5e-08 {vdd} 1e-07 0 1.25e-07 0
+ 1.5e-07 {vdd} 1.75e-07 {vdd} 2e-07 0 2.25e-07 0 2.5e-07 {vdd} 2.75e-07 {vdd}
+ 3e-07 0 3.25e-07 0 3.5e-07 {vdd} 3.75e-07 {vdd} 4e-07 0 4.25e-07 0
+ 4.5e-07 {vdd} 4.75e-07 {vdd} 5e-07 0 5.25e-07 0 5.5e-07 {vdd} 5.75e-07 {vdd}
+ 6e-07 0 6.25e-07 0 6.5e-07 {vdd} 6.75e-07 {vdd} 7e-07 0 7.25e-07 0
+ 7.5e-07 {vdd} 7.75e-07 {vdd} 8e-07 0 8.25e-07 0 8.5e-07 {vdd} 8.75e-07 {vdd}
+ 9e-07 0 9.25e-07 0 9.5e-07 {vdd} 9.75e-07 {vdd} 1e-06 0 1.025e-06 0
+ 1.05e-06 {vdd} 1.075e-06 {vdd} 1.1e-06 0 1.125e-06 0 1.15e-06 {vdd} 1.175e-06 {vdd}
+ 1.2e-06 0 1.225e-06 0 1.25e-06 {vdd} 1.275e-06 {vdd} 1.3e-06 0 1.325e-06 0
+ 1.35e-06 {vdd} 1.375e-06 {vdd} 1.4e-06 0 1.425e-06 0 1.45e-06 {vdd} 1.475e-06 {vdd}
+ 1.5e-06 0 1.525e-06 0 1.55e-06 {vdd} 1.575e-06 {vdd} 1.6e-06 0 1.625e-06 0
+ 1.65e-06 {vdd} 1.675e-06 {vdd} 1.7e-06 0 1.725e-06 0 1.75e-06 {vdd} 1.775e-06 {vdd}
+ 1.8e-06 0 1.825e-06 0 1.85e-06 {vdd} 1.875e-06 {vdd} 1.9e-06 0 1.925e-06 0
+ 1.95e-06 {vdd} 1.975e-06 {vdd} 2e-06 0 2.025e-06 0 2.05e-06 {vdd} 2.075e-06 {vdd}
+ 2.1e-06 0 2.125e-06 0 2.15e-06 {vdd} 2.175e-06 {vdd} 2.2e-06 0 2.225e-06 0
+ 2.25e-06 {vdd} 2.275e-06 {vdd} 2.3e-06 0 2.325e-06 0 2.35e-06 {vdd} 2.375e-06 {vdd}
+ 2.4e-06 0 2.425e-06 0 2.45e-06 {vdd} 2.475e-06 {vdd} 2.5e-06 0 2.525e-06 0
+ 2.55e-06 {vdd} 2.575e-06 {vdd} 2.6e-06 0 2.625e-06 0 2.65e-06 {vdd} 2.675e-06 {vdd}
+ 2.7e-06 0 2.725e-06 0 2.75e-06 {vdd} 2.775e-06 {vdd} 2.8e-06 0 2.825e-06 0
+ 2.85e-06 {vdd} 2.875e-06 {vdd} 2.9e-06 0 2.925e-06 0 2.95e-06 {vdd} 2.975e-06 {vdd}
+ 3e-06 0 3.025e-06 0 3.05e-06 {vdd} 3.075e-06 {vdd} 3.1e-06 0 3.125e-06 0
+ 3.15e-06 {vdd} 3.175e-06 {vdd} 3.2e-06 0 3.225e-06 0 3.25e-06 {vdd} 3.275e-06 {vdd}
+ 3.3e-06 0 3.325e-06 0 3.35e-06 {vdd} 3.375e-06 {vdd} 3.4e-06 0 3.425e-06 0
+ 3.45e-06 {vdd} 3.475e-06 {vdd} 3.5e-06 0 3.525e-06 0 3.55e-06 {vdd} 3.575e-06 {vdd}
+ 3.6e-06 0 3.625e-06 0 3.65e-06 {vdd} 3.675e-06 {vdd} 3.7e-06 0 3.725e-06 0
+ 3.75e-06 {vdd} 3.775e-06 {vdd} 3.8e-06 0 3.825e-06 0 3.85e-06 {vdd} 3.875e-06 {vdd}
+ 3.9e-06 0 3.925e-06 0 3.95e-06 {vdd} 3.975e-06 {vdd} 4e-06 0 4.025e-06 0
+ 4.05e-06 {vdd} 4.075e-06 {vdd} 4.1e-06 0 4.125e-06 0 4.15e-06 {vdd} 4.175e-06 {vdd}
+ 4.2e-06 0 4.225e-06 0 4.25e-06 {vdd} 4.275e-06 {vdd} 4.3e-06 0 4.325e-06 0
+ 4.35e-06 {vdd} 4.375e-06 {vdd} 4.4e-06 0 4.425e-06 0 4.45e-06 {vdd} 4.475e-06 {vdd}
+ 4.5e-06 0 4.525e-06 0 4.55e-06 {vdd} 4.575e-06 {vdd} 4.6e-06 0 4.625e-06 0
+ 4.65e-06 {vdd} 4.675e-06 {vdd} 4.7e-06 0 4.725e-06 0 4.75e-06 {vdd} 4.775e-06 {vdd}
+ 4.8e-06 0 4.825e-06 0 4.85e-06 {vdd} 4.875e-06 {vdd} 4.9e-06 0 4.925e-06 0
+ 4.95e-06 {vdd} 4.975e-06 {vdd} 5e-06 0 5.025e-06 0 5.05e-06 {vdd} 5.075e-06 {vdd}
+ 5.1e-06 0 5.125e-06 0 5.15e-06 {vdd} 5.175e-06 {vdd} 5.2e-06 0 5.225e-06 0
+ 5.25e-06 {vdd} 5.275e-06 {vdd} 5.3e-06 0 5.325e-06 0 5.35e-06 {vdd} 5.375e-06 {vdd}
+ 5.4e-06 0 5.425e-06 0 5.45e-06 {vdd} 5.475e-06 {vdd} 5.5e-06 0 5.525e-06 0
+ 5.55e-06 {vdd} 5.575e-06 {vdd} 5.6e-06 0 5.625e-06 0 5.65e-06 {vdd} 5.675e-06 {vdd}
+ 5.7e-06 0 5.725e-06 0 5.75e-06 {vdd} 5.775e-06 {vdd} 5.8e-06 0 5.825e-06 0
+ 5.85e-06 {vdd} 5.875e-06 {vdd} 5.9e-06 0 5.925e-06 0 5.95e-06 {vdd} 5.975e-06 {vdd}
+ 6e-06 0 6.025e-06 0 6.05e-06 {vdd} 6.075e-06 {vdd} 6.1e-06 0 6.125e-06 0
+ 6.15e-06 {vdd} 6.175e-06 {vdd} 6.2e-06 0 6.225e-06 0 6.25e-06 {vdd} 6.275e-06 {vdd}
+ 6.3e-06 0 6.325e-06 0 6.35e-06 {vdd} 6.375e-06 {vdd} 6.4e-06 0 6.425e-06 0
+ 6.45e-06 {vdd} 6.475e-06 {vdd} 6.5e-06 0)
vpc2 pc2 0 PWL(0 0 5e-08 0 7.5e-08 {vdd} 1e-07 {vdd} 1.25e-07 0 1.5e-07 0
+ 1.75e-07 {vdd} 2e-07 {vdd} 2.25e-07 0 2.5e-07 0 2.75e-07 {vdd} 3e-07 {vdd}
+ 3.25e-07 0 3.5e-07 0 3.75e-07 {vdd} 4e-07 {vdd} 4.25e-07 0 4.5e-07 0
+ 4.75e-07 {vdd} 5e-07 {vdd} 5.25e-07 0 5.5e-07 0 5.75e-07 {vdd} 6e-07 {vdd}
+ 6.25e-07 0 6.5e-07 0 6.75e-07 {vdd} 7e-07 {vdd} 7.25e-07 0 7.5e-07 0
+ 7.75e-07 {vdd} 8e-07 {vdd} 8.25e-07 0 8.5e-07 0 8.75e-07 {vdd} 9e-07 {vdd}
+ 9.25e-07 0 9.5e-07 0 9.75e-07 {vdd} 1e-06 {vdd} 1.025e-06 0 1.05e-06 0
+ 1.075e-06 {vdd} 1.1e-06 {vdd} 1.125e-06 0 1.15e-06 0 1.175e-06 {vdd} 1.2e-06 {vdd}
+ 1.225e-06 0 1.25e-06 0 1.275e-06 {vdd} 1.3e-06 {vdd} 1.325e-06 0 1.35e-06 0
+ 1.375e-06 {vdd} 1.4e-06 {vdd} 1.425e-06 0 1.45e-06 0 1.475e-06 {vdd} 1.5e-06 {vdd}
+ 1.525e-06 0 1.55e-06 0 1.575e-06 {vdd} 1.6e-06 {vdd} 1.625e-06 0 1.65e-06 0
+ 1.675e-06 {vdd} 1.7e-06 {vdd} 1.725e-06 0 1.75e-06 0 1.775e-06 {vdd} 1.8e-06 {vdd}
+ 1.825e-06 0 1.85e-06 0 1.875e-06 {vdd} 1.9e-06 {vdd} 1.925e-06 0 1.95e-06 0
+ 1.975e-06 {vdd} 2e-06 {vdd} 2.025e-06 0 2.05e-06 0 2.075e-06 {vdd} 2.1e-06 {vdd}
+ 2.125e-06 0 2.15e-06 0 2.175e-06 {vdd} 2.2e-06 {vdd} 2.225e-06 0 2.25e-06 0
+ 2.275e-06 {vdd} 2.3e-06 {vdd} 2.325e-06 0 2.35e-06 0 2.375e-06 {vdd} 2.4e-06 {vdd}
+ 2.425e-06 0 2.45e-06 0 2.475e-06 {vdd} 2.5e-06 {vdd} 2.525e-06 0 2.55e-06 0
+ 2.575e-06 {vdd} 2.6e-06 {vdd} 2.625e-06 0 2.65e-06 0 2.675e-06 {vdd} 2.7e-06 {vdd}
+ 2.725e-06 0 2.75e-06 0 2.775e-06 {vdd} 2.8e-06 {vdd} 2.825e-06 0 2.85e-06 0
+ 2.875e-06 {vdd} 2.9e-06 {vdd} 2.925e-06 0 2.95e-06 0 2.975e-06 {vdd} 3e-06 {vdd}
+ 3.025e-06 0 3.05e-06 0 3.075e-06 {vdd} 3.1e-06 {vdd} 3.125e-06 0 3.15e-06 0
+ 3.175e-06 {vdd} 3.2e-06 {vdd} 3.225e-06 0 3.25e-06 0 3.275e-06 {vdd} 3.3e-06 {vdd}
+ 3.325e-06 0 3.35e-06 0 3.375e-06 {vdd} 3.4e-06 {vdd} 3.425e-06 0 3.45e-06 0
+ 3.475e-06 {vdd} 3.5e-06 {vdd} 3.525e-06 0 3.55e-06 0 3.575e-06 {vdd} 3.6e-06 {vdd}
+ 3.625e-06 0 3.65e-06 0 3.675e-06 {vdd} 3.7e-06 {vdd} 3.725e-06 0 3.75e-06 0
+ 3.775e-06 {vdd} 3.8e-06 {vdd} 3.825e-06 0 3.85e-06 0 3.875e-06 {vdd} 3.9e-06 {vdd}
+ 3.925e-06 0 3.95e-06 0 3.975e-06 {vdd} 4e-06 {vdd} 4.025e-06 0 4.05e-06 0
+ 4.075e-06 {vdd} 4.1e-06 {vdd} 4.125e-06 0 4.15e-06 0 4.175e-06 {vdd} 4.2e-06 {vdd}
+ 4.225e-06 0 4.25e-06 0 4.275e-06 {vdd} 4.3e-06 {vdd} 4.325e-06 0 4.35e-06 0
+ 4.375e-06 {vdd} 4.4e-06 {vdd} 4.425e-06 0 4.45e-06 0 4.475e-06 {vdd} 4.5e-06 {vdd}
+ 4.525e-06 0 4.55e-06 0 4.575e-06 {vdd} 4.6e-06 {vdd} 4.625e-06 0 4.65e-06 0
+ 4.675e-06 {vdd} 4.7e-06 {vdd} 4.725e-06 0 4.75e-06 0 4.775e-06 {vdd} 4.8e-06 {vdd}
+ 4.825e-06 0 4.85e-06 0 4.875e-06 {vdd} 4.9e-06 {vdd} 4.925e-06 0 4.95e-06 0
+ 4.975e-06 {vdd} 5e-06 {vdd} 5.025e-06 0 5.05e-06 0 5.075e-06 {vdd} 5.1e-06 {vdd}
+ 5.125e-06 0 5.15e-06 0 5.175e-06 {vdd} 5.2e-06 {vdd} 5.225e-06 0 5.25e-06 0
+ 5.275e-06 {vdd} 5.3e-06 {vdd} 5.325e-06 0 5.35e-06 0 5.375e-06 {vdd} 5.4e-06 {vdd}
+ 5.425e-06 0 5.45e-06 0 5.475e-06 {vdd} 5.5e-06 {vdd} 5.525e-06 0 5.55e-06 0
+ 5.575e-06 {vdd} 5.6e-06 {vdd} 5.625e-06 0 5.65e-06 0 5.675e-06 {vdd} 5.7e-06 {vdd}
+ 5.725e-06 0 5.75e-06 0 5.775e-06 {vdd} 5.8e-06 {vdd} 5.825e-06 0 5.85e-06 0
+ 5.875e-06 {vdd} 5.9e-06 {vdd} 5.925e-06 0 5.95e-06 0 5.975e-06 {vdd} 6e-06 {vdd}
+ 6.025e-06 0 6.05e-06 0 6.075e-06 {vdd} 6.1e-06 {vdd} 6.125e-06 0 6.15e-06 0
+ 6.175e-06 {vdd} 6.2e-06 {vdd} 6.225e-06 0 6.25e-06 0 6.275e-06 {vdd} 6.3e-06 {vdd}
+ 6.325e-06 0 6.35e-06 0 6.375e-06 {vdd} 6.4e-06 {vdd} 6.425e-06 0 6.45e-06 0
+ 6.475e-06 {vdd} 6.5e-06 {vdd} 6.525e-06 0)
vdd vdd 0 {vdd}

* inputs shaped as outputs of a stage on PC0, one word per period, 00 in every recover
* words ABS: 000 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 001 010 001 011 001 100 001 101 001 110 001 111 010 010 011 010 100 010 101 010 110 010 111 011 011 100 011 101 011 110 011 111 100 100 101 100 110 100 111 101 101 110 101 111 110 110 111 111 000
Va a 0 PWL(0 0 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 1e-06 0
+ 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0 1.2e-06 0 1.225e-06 {vdd} 1.25e-06 {vdd}
+ 1.275e-06 0 1.4e-06 0 1.425e-06 {vdd} 1.45e-06 {vdd} 1.475e-06 0 2.1e-06 0
+ 2.125e-06 {vdd} 2.15e-06 {vdd} 2.175e-06 0 2.3e-06 0 2.325e-06 {vdd} 2.35e-06 {vdd}
+ 2.375e-06 0 2.5e-06 0 2.525e-06 {vdd} 2.55e-06 {vdd} 2.575e-06 0 2.7e-06 0
+ 2.725e-06 {vdd} 2.75e-06 {vdd} 2.775e-06 0 3.2e-06 0 3.225e-06 {vdd} 3.25e-06 {vdd}
+ 3.275e-06 0 3.4e-06 0 3.425e-06 {vdd} 3.45e-06 {vdd} 3.475e-06 0 3.6e-06 0
+ 3.625e-06 {vdd} 3.65e-06 {vdd} 3.675e-06 0 3.8e-06 0 3.825e-06 {vdd} 3.85e-06 {vdd}
+ 3.875e-06 0 4.1e-06 0 4.125e-06 {vdd} 4.15e-06 {vdd} 4.175e-06 0 4.3e-06 0
+ 4.325e-06 {vdd} 4.35e-06 {vdd} 4.375e-06 0 4.5e-06 0 4.525e-06 {vdd} 4.55e-06 {vdd}
+ 4.575e-06 0 4.7e-06 0 4.725e-06 {vdd} 4.75e-06 {vdd} 4.775e-06 0 4.8e-06 0
+ 4.825e-06 {vdd} 4.85e-06 {vdd} 4.875e-06 0 4.9e-06 0 4.925e-06 {vdd} 4.95e-06 {vdd}
+ 4.975e-06 0 5e-06 0 5.025e-06 {vdd} 5.05e-06 {vdd} 5.075e-06 0 5.1e-06 0
+ 5.125e-06 {vdd} 5.15e-06 {vdd} 5.175e-06 0 5.2e-06 0 5.225e-06 {vdd} 5.25e-06 {vdd}
+ 5.275e-06 0 5.3e-06 0 5.325e-06 {vdd} 5.35e-06 {vdd} 5.375e-06 0 5.4e-06 0
+ 5.425e-06 {vdd} 5.45e-06 {vdd} 5.475e-06 0 5.5e-06 0 5.525e-06 {vdd} 5.55e-06 {vdd}
+ 5.575e-06 0 5.6e-06 0 5.625e-06 {vdd} 5.65e-06 {vdd} 5.675e-06 0 5.7e-06 0
+ 5.725e-06 {vdd} 5.75e-06 {vdd} 5.775e-06 0 5.8e-06 0 5.825e-06 {vdd} 5.85e-06 {vdd}
+ 5.875e-06 0 5.9e-06 0 5.925e-06 {vdd} 5.95e-06 {vdd} 5.975e-06 0 6e-06 0
+ 6.025e-06 {vdd} 6.05e-06 {vdd} 6.075e-06 0 6.1e-06 0 6.125e-06 {vdd} 6.15e-06 {vdd}
+ 6.175e-06 0 6.2e-06 0 6.225e-06 {vdd} 6.25e-06 {vdd} 6.275e-06 0 6.3e-06 0
+ 6.325e-06 {vdd} 6.35e-06 {vdd} 6.375e-06 0)
Va_N a_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0
+ 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0 4e-07 0 4.25e-07 {vdd}
+ 4.5e-07 {vdd} 4.75e-07 0 5e-07 0 5.25e-07 {vdd} 5.5e-07 {vdd} 5.75e-07 0
+ 6e-07 0 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 7e-07 0 7.25e-07 {vdd}
+ 7.5e-07 {vdd} 7.75e-07 0 9e-07 0 9.25e-07 {vdd} 9.5e-07 {vdd} 9.75e-07 0
+ 1.1e-06 0 1.125e-06 {vdd} 1.15e-06 {vdd} 1.175e-06 0 1.3e-06 0 1.325e-06 {vdd}
+ 1.35e-06 {vdd} 1.375e-06 0 1.5e-06 0 1.525e-06 {vdd} 1.55e-06 {vdd} 1.575e-06 0
+ 1.6e-06 0 1.625e-06 {vdd} 1.65e-06 {vdd} 1.675e-06 0 1.7e-06 0 1.725e-06 {vdd}
+ 1.75e-06 {vdd} 1.775e-06 0 1.8e-06 0 1.825e-06 {vdd} 1.85e-06 {vdd} 1.875e-06 0
+ 1.9e-06 0 1.925e-06 {vdd} 1.95e-06 {vdd} 1.975e-06 0 2e-06 0 2.025e-06 {vdd}
+ 2.05e-06 {vdd} 2.075e-06 0 2.2e-06 0 2.225e-06 {vdd} 2.25e-06 {vdd} 2.275e-06 0
+ 2.4e-06 0 2.425e-06 {vdd} 2.45e-06 {vdd} 2.475e-06 0 2.6e-06 0 2.625e-06 {vdd}
+ 2.65e-06 {vdd} 2.675e-06 0 2.8e-06 0 2.825e-06 {vdd} 2.85e-06 {vdd} 2.875e-06 0
+ 2.9e-06 0 2.925e-06 {vdd} 2.95e-06 {vdd} 2.975e-06 0 3e-06 0 3.025e-06 {vdd}
+ 3.05e-06 {vdd} 3.075e-06 0 3.1e-06 0 3.125e-06 {vdd} 3.15e-06 {vdd} 3.175e-06 0
+ 3.3e-06 0 3.325e-06 {vdd} 3.35e-06 {vdd} 3.375e-06 0 3.5e-06 0 3.525e-06 {vdd}
+ 3.55e-06 {vdd} 3.575e-06 0 3.7e-06 0 3.725e-06 {vdd} 3.75e-06 {vdd} 3.775e-06 0
+ 3.9e-06 0 3.925e-06 {vdd} 3.95e-06 {vdd} 3.975e-06 0 4e-06 0 4.025e-06 {vdd}
+ 4.05e-06 {vdd} 4.075e-06 0 4.2e-06 0 4.225e-06 {vdd} 4.25e-06 {vdd} 4.275e-06 0
+ 4.4e-06 0 4.425e-06 {vdd} 4.45e-06 {vdd} 4.475e-06 0 4.6e-06 0 4.625e-06 {vdd}
+ 4.65e-06 {vdd} 4.675e-06 0 6.4e-06 0 6.425e-06 {vdd} 6.45e-06 {vdd} 6.475e-06 0)
Vb b 0 PWL(0 0 4e-07 0 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 6e-07 0
+ 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 1.2e-06 0 1.225e-06 {vdd} 1.25e-06 {vdd}
+ 1.275e-06 0 1.4e-06 0 1.425e-06 {vdd} 1.45e-06 {vdd} 1.475e-06 0 1.7e-06 0
+ 1.725e-06 {vdd} 1.75e-06 {vdd} 1.775e-06 0 1.9e-06 0 1.925e-06 {vdd} 1.95e-06 {vdd}
+ 1.975e-06 0 2.5e-06 0 2.525e-06 {vdd} 2.55e-06 {vdd} 2.575e-06 0 2.7e-06 0
+ 2.725e-06 {vdd} 2.75e-06 {vdd} 2.775e-06 0 2.8e-06 0 2.825e-06 {vdd} 2.85e-06 {vdd}
+ 2.875e-06 0 2.9e-06 0 2.925e-06 {vdd} 2.95e-06 {vdd} 2.975e-06 0 3e-06 0
+ 3.025e-06 {vdd} 3.05e-06 {vdd} 3.075e-06 0 3.1e-06 0 3.125e-06 {vdd} 3.15e-06 {vdd}
+ 3.175e-06 0 3.3e-06 0 3.325e-06 {vdd} 3.35e-06 {vdd} 3.375e-06 0 3.5e-06 0
+ 3.525e-06 {vdd} 3.55e-06 {vdd} 3.575e-06 0 3.6e-06 0 3.625e-06 {vdd} 3.65e-06 {vdd}
+ 3.675e-06 0 3.7e-06 0 3.725e-06 {vdd} 3.75e-06 {vdd} 3.775e-06 0 3.8e-06 0
+ 3.825e-06 {vdd} 3.85e-06 {vdd} 3.875e-06 0 3.9e-06 0 3.925e-06 {vdd} 3.95e-06 {vdd}
+ 3.975e-06 0 4e-06 0 4.025e-06 {vdd} 4.05e-06 {vdd} 4.075e-06 0 4.2e-06 0
+ 4.225e-06 {vdd} 4.25e-06 {vdd} 4.275e-06 0 4.4e-06 0 4.425e-06 {vdd} 4.45e-06 {vdd}
+ 4.475e-06 0 4.5e-06 0 4.525e-06 {vdd} 4.55e-06 {vdd} 4.575e-06 0 4.6e-06 0
+ 4.625e-06 {vdd} 4.65e-06 {vdd} 4.675e-06 0 4.7e-06 0 4.725e-06 {vdd} 4.75e-06 {vdd}
+ 4.775e-06 0 5.2e-06 0 5.225e-06 {vdd} 5.25e-06 {vdd} 5.275e-06 0 5.4e-06 0
+ 5.425e-06 {vdd} 5.45e-06 {vdd} 5.475e-06 0 5.7e-06 0 5.725e-06 {vdd} 5.75e-06 {vdd}
+ 5.775e-06 0 5.9e-06 0 5.925e-06 {vdd} 5.95e-06 {vdd} 5.975e-06 0 6e-06 0
+ 6.025e-06 {vdd} 6.05e-06 {vdd} 6.075e-06 0 6.1e-06 0 6.125e-06 {vdd} 6.15e-06 {vdd}
+ 6.175e-06 0 6.2e-06 0 6.225e-06 {vdd} 6.25e-06 {vdd} 6.275e-06 0 6.3e-06 0
+ 6.325e-06 {vdd} 6.35e-06 {vdd} 6.375e-06 0)
Vb_N b_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0
+ 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0 5e-07 0 5.25e-07 {vdd}
+ 5.5e-07 {vdd} 5.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0
+ 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 9e-07 0 9.25e-07 {vdd}
+ 9.5e-07 {vdd} 9.75e-07 0 1e-06 0 1.025e-06 {vdd} 1.05e-06 {vdd} 1.075e-06 0
+ 1.1e-06 0 1.125e-06 {vdd} 1.15e-06 {vdd} 1.175e-06 0 1.3e-06 0 1.325e-06 {vdd}
+ 1.35e-06 {vdd} 1.375e-06 0 1.5e-06 0 1.525e-06 {vdd} 1.55e-06 {vdd} 1.575e-06 0
+ 1.6e-06 0 1.625e-06 {vdd} 1.65e-06 {vdd} 1.675e-06 0 1.8e-06 0 1.825e-06 {vdd}
+ 1.85e-06 {vdd} 1.875e-06 0 2e-06 0 2.025e-06 {vdd} 2.05e-06 {vdd} 2.075e-06 0
+ 2.1e-06 0 2.125e-06 {vdd} 2.15e-06 {vdd} 2.175e-06 0 2.2e-06 0 2.225e-06 {vdd}
+ 2.25e-06 {vdd} 2.275e-06 0 2.3e-06 0 2.325e-06 {vdd} 2.35e-06 {vdd} 2.375e-06 0
+ 2.4e-06 0 2.425e-06 {vdd} 2.45e-06 {vdd} 2.475e-06 0 2.6e-06 0 2.625e-06 {vdd}
+ 2.65e-06 {vdd} 2.675e-06 0 3.2e-06 0 3.225e-06 {vdd} 3.25e-06 {vdd} 3.275e-06 0
+ 3.4e-06 0 3.425e-06 {vdd} 3.45e-06 {vdd} 3.475e-06 0 4.1e-06 0 4.125e-06 {vdd}
+ 4.15e-06 {vdd} 4.175e-06 0 4.3e-06 0 4.325e-06 {vdd} 4.35e-06 {vdd} 4.375e-06 0
+ 4.8e-06 0 4.825e-06 {vdd} 4.85e-06 {vdd} 4.875e-06 0 4.9e-06 0 4.925e-06 {vdd}
+ 4.95e-06 {vdd} 4.975e-06 0 5e-06 0 5.025e-06 {vdd} 5.05e-06 {vdd} 5.075e-06 0
+ 5.1e-06 0 5.125e-06 {vdd} 5.15e-06 {vdd} 5.175e-06 0 5.3e-06 0 5.325e-06 {vdd}
+ 5.35e-06 {vdd} 5.375e-06 0 5.5e-06 0 5.525e-06 {vdd} 5.55e-06 {vdd} 5.575e-06 0
+ 5.6e-06 0 5.625e-06 {vdd} 5.65e-06 {vdd} 5.675e-06 0 5.8e-06 0 5.825e-06 {vdd}
+ 5.85e-06 {vdd} 5.875e-06 0 6.4e-06 0 6.425e-06 {vdd} 6.45e-06 {vdd} 6.475e-06 0)
Vs s 0 PWL(0 0 2e-07 0 2.25e-07 {vdd} 2.5e-07 {vdd} 2.75e-07 0 6e-07 0
+ 6.25e-07 {vdd} 6.5e-07 {vdd} 6.75e-07 0 1e-06 0 1.025e-06 {vdd} 1.05e-06 {vdd}
+ 1.075e-06 0 1.4e-06 0 1.425e-06 {vdd} 1.45e-06 {vdd} 1.475e-06 0 1.5e-06 0
+ 1.525e-06 {vdd} 1.55e-06 {vdd} 1.575e-06 0 1.6e-06 0 1.625e-06 {vdd} 1.65e-06 {vdd}
+ 1.675e-06 0 1.8e-06 0 1.825e-06 {vdd} 1.85e-06 {vdd} 1.875e-06 0 1.9e-06 0
+ 1.925e-06 {vdd} 1.95e-06 {vdd} 1.975e-06 0 2e-06 0 2.025e-06 {vdd} 2.05e-06 {vdd}
+ 2.075e-06 0 2.2e-06 0 2.225e-06 {vdd} 2.25e-06 {vdd} 2.275e-06 0 2.3e-06 0
+ 2.325e-06 {vdd} 2.35e-06 {vdd} 2.375e-06 0 2.4e-06 0 2.425e-06 {vdd} 2.45e-06 {vdd}
+ 2.475e-06 0 2.6e-06 0 2.625e-06 {vdd} 2.65e-06 {vdd} 2.675e-06 0 2.7e-06 0
+ 2.725e-06 {vdd} 2.75e-06 {vdd} 2.775e-06 0 3e-06 0 3.025e-06 {vdd} 3.05e-06 {vdd}
+ 3.075e-06 0 3.4e-06 0 3.425e-06 {vdd} 3.45e-06 {vdd} 3.475e-06 0 3.8e-06 0
+ 3.825e-06 {vdd} 3.85e-06 {vdd} 3.875e-06 0 3.9e-06 0 3.925e-06 {vdd} 3.95e-06 {vdd}
+ 3.975e-06 0 4e-06 0 4.025e-06 {vdd} 4.05e-06 {vdd} 4.075e-06 0 4.2e-06 0
+ 4.225e-06 {vdd} 4.25e-06 {vdd} 4.275e-06 0 4.3e-06 0 4.325e-06 {vdd} 4.35e-06 {vdd}
+ 4.375e-06 0 4.4e-06 0 4.425e-06 {vdd} 4.45e-06 {vdd} 4.475e-06 0 4.6e-06 0
+ 4.625e-06 {vdd} 4.65e-06 {vdd} 4.675e-06 0 4.7e-06 0 4.725e-06 {vdd} 4.75e-06 {vdd}
+ 4.775e-06 0 5e-06 0 5.025e-06 {vdd} 5.05e-06 {vdd} 5.075e-06 0 5.4e-06 0
+ 5.425e-06 {vdd} 5.45e-06 {vdd} 5.475e-06 0 5.5e-06 0 5.525e-06 {vdd} 5.55e-06 {vdd}
+ 5.575e-06 0 5.6e-06 0 5.625e-06 {vdd} 5.65e-06 {vdd} 5.675e-06 0 5.8e-06 0
+ 5.825e-06 {vdd} 5.85e-06 {vdd} 5.875e-06 0 5.9e-06 0 5.925e-06 {vdd} 5.95e-06 {vdd}
+ 5.975e-06 0 6.2e-06 0 6.225e-06 {vdd} 6.25e-06 {vdd} 6.275e-06 0 6.3e-06 0
+ 6.325e-06 {vdd} 6.35e-06 {vdd} 6.375e-06 0)
Vs_N s_n 0 PWL(0 0 2.5e-08 {vdd} 5e-08 {vdd} 7.5e-08 0 1e-07 0 1.25e-07 {vdd}
+ 1.5e-07 {vdd} 1.75e-07 0 3e-07 0 3.25e-07 {vdd} 3.5e-07 {vdd} 3.75e-07 0
+ 4e-07 0 4.25e-07 {vdd} 4.5e-07 {vdd} 4.75e-07 0 5e-07 0 5.25e-07 {vdd}
+ 5.5e-07 {vdd} 5.75e-07 0 7e-07 0 7.25e-07 {vdd} 7.5e-07 {vdd} 7.75e-07 0
+ 8e-07 0 8.25e-07 {vdd} 8.5e-07 {vdd} 8.75e-07 0 9e-07 0 9.25e-07 {vdd}
+ 9.5e-07 {vdd} 9.75e-07 0 1.1e-06 0 1.125e-06 {vdd} 1.15e-06 {vdd} 1.175e-06 0
+ 1.2e-06 0 1.225e-06 {vdd} 1.25e-06 {vdd} 1.275e-06 0 1.3e-06 0 1.325e-06 {vdd}
+ 1.35e-06 {vdd} 1.375e-06 0 1.7e-06 0 1.725e-06 {vdd} 1.75e-06 {vdd} 1.775e-06 0
+ 2.1e-06 0 2.125e-06 {vdd} 2.15e-06 {vdd} 2.175e-06 0 2.5e-06 0 2.525e-06 {vdd}
+ 2.55e-06 {vdd} 2.575e-06 0 2.8e-06 0 2.825e-06 {vdd} 2.85e-06 {vdd} 2.875e-06 0
+ 2.9e-06 0 2.925e-06 {vdd} 2.95e-06 {vdd} 2.975e-06 0 3.1e-06 0 3.125e-06 {vdd}
+ 3.15e-06 {vdd} 3.175e-06 0 3.2e-06 0 3.225e-06 {vdd} 3.25e-06 {vdd} 3.275e-06 0
+ 3.3e-06 0 3.325e-06 {vdd} 3.35e-06 {vdd} 3.375e-06 0 3.5e-06 0 3.525e-06 {vdd}
+ 3.55e-06 {vdd} 3.575e-06 0 3.6e-06 0 3.625e-06 {vdd} 3.65e-06 {vdd} 3.675e-06 0
+ 3.7e-06 0 3.725e-06 {vdd} 3.75e-06 {vdd} 3.775e-06 0 4.1e-06 0 4.125e-06 {vdd}
+ 4.15e-06 {vdd} 4.175e-06 0 4.5e-06 0 4.525e-06 {vdd} 4.55e-06 {vdd} 4.575e-06 0
+ 4.8e-06 0 4.825e-06 {vdd} 4.85e-06 {vdd} 4.875e-06 0 4.9e-06 0 4.925e-06 {vdd}
+ 4.95e-06 {vdd} 4.975e-06 0 5.1e-06 0 5.125e-06 {vdd} 5.15e-06 {vdd} 5.175e-06 0
+ 5.2e-06 0 5.225e-06 {vdd} 5.25e-06 {vdd} 5.275e-06 0 5.3e-06 0 5.325e-06 {vdd}
+ 5.35e-06 {vdd} 5.375e-06 0 5.7e-06 0 5.725e-06 {vdd} 5.75e-06 {vdd} 5.775e-06 0
+ 6e-06 0 6.025e-06 {vdd} 6.05e-06 {vdd} 6.075e-06 0 6.1e-06 0 6.125e-06 {vdd}
+ 6.15e-06 {vdd} 6.175e-06 0 6.4e-06 0 6.425e-06 {vdd} 6.45e-06 {vdd} 6.475e-06 0)

* cells under test on PC1, each loaded by a pfal_buf on PC2
xbuf a a_n pc1 y y_n vdd 0 pfal_buf
xbufload y y_n pc2 yl yl_n vdd 0 pfal_buf
xand a a_n b b_n pc1 z z_n vdd 0 pfal_and2
xandload z z_n pc2 zl zl_n vdd 0 pfal_buf
xxor a a_n b b_n pc1 x x_n vdd 0 pfal_xor2
xxorload x x_n pc2 xl xl_n vdd 0 pfal_buf
xmux a a_n b b_n s s_n pc1 m m_n vdd 0 pfal_mux2
xmuxload m m_n pc2 ml ml_n vdd 0 pfal_buf
xspare a a_n b b_n pc1 w w_n vdd 0 spare_pfal_and2
xspareload w w_n pc2 wl wl_n vdd 0 pfal_buf

.tran 1e-10 6.525e-06

.control
set num_threads=1
run

* ends of hold and of recover of PC1, and the bit each stage should give
compose hold values 1.75e-07 2.75e-07 3.75e-07 4.75e-07 5.75e-07 6.75e-07 7.75e-07 8.75e-07 9.75e-07 1.075e-06 1.175e-06 1.275e-06 1.375e-06 1.475e-06 1.575e-06 1.675e-06 1.775e-06 1.875e-06 1.975e-06 2.075e-06 2.175e-06 2.275e-06 2.375e-06 2.475e-06 2.575e-06 2.675e-06 2.775e-06 2.875e-06 2.975e-06 3.075e-06 3.175e-06 3.275e-06 3.375e-06 3.475e-06 3.575e-06 3.675e-06 3.775e-06 3.875e-06 3.975e-06 4.075e-06 4.175e-06 4.275e-06 4.375e-06 4.475e-06 4.575e-06 4.675e-06 4.775e-06 4.875e-06 4.975e-06 5.075e-06 5.175e-06 5.275e-06 5.375e-06 5.475e-06 5.575e-06 5.675e-06 5.775e-06 5.875e-06 5.975e-06 6.075e-06 6.175e-06 6.275e-06 6.375e-06 6.475e-06
compose recover values 2e-07 3e-07 4e-07 5e-07 6e-07 7e-07 8e-07 9e-07 1e-06 1.1e-06 1.2e-06 1.3e-06 1.4e-06 1.5e-06 1.6e-06 1.7e-06 1.8e-06 1.9e-06 2e-06 2.1e-06 2.2e-06 2.3e-06 2.4e-06 2.5e-06 2.6e-06 2.7e-06 2.8e-06 2.9e-06 3e-06 3.1e-06 3.2e-06 3.3e-06 3.4e-06 3.5e-06 3.6e-06 3.7e-06 3.8e-06 3.9e-06 4e-06 4.1e-06 4.2e-06 4.3e-06 4.4e-06 4.5e-06 4.6e-06 4.7e-06 4.8e-06 4.9e-06 5e-06 5.1e-06 5.2e-06 5.3e-06 5.4e-06 5.5e-06 5.6e-06 5.7e-06 5.8e-06 5.9e-06 6e-06 6.1e-06 6.2e-06 6.3e-06 6.4e-06 6.5e-06
compose xbuf_bits values 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0
compose xand_bits values 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
compose xxor_bits values 0 0 0 1 0 1 0 1 0 1 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0 0 1 1 1 1 1 1 1 1 0 1 0 1 1 1 1 1 1 0 1 0 1 1 1 1 0 1 0 1 1 0 1 0 0 0 0 0 0
compose xmux_bits values 0 0 0 0 0 1 0 1 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0 0 1 0 1 0 0 1 0 1 0 0 0 1 0 1 1 1 1 1 0 1 1 1 1 1 1 0 1 1 1 1 0 0 1 0 1 1 1 1 1 0
compose xspare_bits values 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
let errors = 0
let k = 0
while k < length(hold)
  let t_hold = hold[k]
  let t_recover = recover[k]
  meas tran amplitude find v(pc1) at=$&t_hold
  let half = amplitude / 2

  * pfal_buf: judge the rail that the word should raise
  meas tran true_hold find v(y) at=$&t_hold
  meas tran false_hold find v(y_n) at=$&t_hold
  if xbuf_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(y) at=$&t_recover
  meas tran false_recover find v(y_n) at=$&t_recover
  let fraction = raised / amplitude
  if k = 0
    let high_fraction = fraction
    let low = kept
    let residue = true_recover
  end
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end

  * pfal_and2: judge the rail that the word should raise
  meas tran true_hold find v(z) at=$&t_hold
  meas tran false_hold find v(z_n) at=$&t_hold
  if xand_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(z) at=$&t_recover
  meas tran false_recover find v(z_n) at=$&t_recover
  let fraction = raised / amplitude
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end

  * pfal_xor2: judge the rail that the word should raise
  meas tran true_hold find v(x) at=$&t_hold
  meas tran false_hold find v(x_n) at=$&t_hold
  if xxor_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(x) at=$&t_recover
  meas tran false_recover find v(x_n) at=$&t_recover
  let fraction = raised / amplitude
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end

  * pfal_mux2: judge the rail that the word should raise
  meas tran true_hold find v(m) at=$&t_hold
  meas tran false_hold find v(m_n) at=$&t_hold
  if xmux_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(m) at=$&t_recover
  meas tran false_recover find v(m_n) at=$&t_recover
  let fraction = raised / amplitude
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end

  * spare_pfal_and2: judge the rail that the word should raise
  meas tran true_hold find v(w) at=$&t_hold
  meas tran false_hold find v(w_n) at=$&t_hold
  if xspare_bits[k] = 1
    let raised = true_hold
    let kept = false_hold
  else
    let raised = false_hold
    let kept = true_hold
  end
  if raised < half | kept > half
    let errors = errors + 1
  end
  meas tran true_recover find v(w) at=$&t_recover
  meas tran false_recover find v(w_n) at=$&t_recover
  let fraction = raised / amplitude
  if fraction < high_fraction
    let high_fraction = fraction
  end
  if kept > low
    let low = kept
  end
  if true_recover > residue
    let residue = true_recover
  end
  if false_recover > residue
    let residue = false_recover
  end
  let k = k + 1
end

echo "words = $&k"
echo "errors = $&errors"
echo "high_fraction = $&high_fraction"
echo "low = $&low"
echo "residue = $&residue"
.endc

.end
