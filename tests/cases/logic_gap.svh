// Ring B lacks its 85 C row, so the model must stop at time 0
wake_us = 5;
vptat_coeff[0] = 0.20; vptat_coeff[1] = 0; vptat_coeff[2] = 0;
vref_coeff[0] = 0.25; vref_coeff[1] = 0; vref_coeff[2] = 0;

// Table temperatures (C) and inputs (V)
temp_count = 2;
table_temp[0] = 27; table_temp[1] = 85;
input_count = 2;
table_input[0] = 0.1; table_input[1] = 0.4;

// Ring frequencies (MHz), a line for each table temperature
freq_a[0][0] = 4; freq_a[0][1] = 16;
freq_a[1][0] = 4; freq_a[1][1] = 16;
freq_b[0][0] = 4; freq_b[0][1] = 16;
