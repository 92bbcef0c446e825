// Model equations against a closed form
//   ring A: ln f = ln 30 + a(T) + pa(T) ln V
//   ring B: ln f = ln 28 + a(T) + pl(T) ln 0.2 + p(T) ln (V / 0.2), p = pl below 0.2 V, ph above
//   a  = 0.002 d - 1e-5 d^2, d = T - 27
//   pa = 0.85 + 0.001 d + 2e-6 d^2
//   pl = 0.9 - 0.0005 d
//   ph = 0.75 + 0.0015 d - 3e-6 d^2
wake_us = 7.5;
vptat_coeff[0] = 0.24; vptat_coeff[1] = 8e-4; vptat_coeff[2] = 2e-7;
vref_coeff[0] = 0.30; vref_coeff[1] = -1e-5; vref_coeff[2] = 1e-7;

// Table temperatures (C) and inputs (V)
temp_count = 3;
table_temp[0] = -20; table_temp[1] = 27; table_temp[2] = 85;
input_count = 3;
table_input[0] = 0.1; table_input[1] = 0.2; table_input[2] = 0.4;

// Ring frequencies (MHz), a line for each table temperature
freq_a[0][0] = 4.16184602164922; freq_a[0][1] = 7.28354898442314; freq_a[0][2] = 12.7467680285464;
freq_a[1][0] = 4.23761263386826; freq_a[1][1] = 7.63830069327854; freq_a[1][2] = 13.7680440667558;
freq_a[2][0] = 3.96425651180275; freq_a[2][1] = 7.47347032020015; freq_a[2][2] = 14.0890879438862;
freq_b[0][0] = 2.97331406284006; freq_b[0][1] = 5.63951798408106; freq_b[0][2] = 8.99077112679964;
freq_b[1][0] = 3.52499115302367; freq_b[1][1] = 6.57786608129291; freq_b[1][2] = 11.0626080155564;
freq_b[2][0] = 4.09191425749046; freq_b[2][1] = 7.48382547540387; freq_b[2][2] = 13.2754044967342;
