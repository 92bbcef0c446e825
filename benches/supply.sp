ZARIN-RATIO supply: reading at 1.1 and 1.3 V, at 27 C and at the corner temperature
.include analog.inc
BTEMP temp_node 0 V={temper}

.control
save clk_a clk_b word_gain_node word_offset_node temp_node
op
let corner_temp = v(temp_node)
set corner_celsius = $&corner_temp

* keep the results where destroy cannot reach them
setplot const
let readings = vector(4)
let k = 0

foreach celsius 27 $corner_celsius
  foreach supply 1.1 1.3
    echo "supply: analog core at $supply V, $celsius C"

    * Swap at 12.5 us and measure 20 cycles in each state, which keeps the four
    * runs of the fast corner well inside the bench's time-out
    destroy all
    reset
    option temp=$celsius
    alter VDDA dc=$supply
    alter VDDD dc=$supply
    alter @VEN[pwl] = [ 0 0 1u 0 1.001u $supply ]
    alter @VSW[pwl] = [ 0 0 12.5u 0 12.501u $supply ]
    tran 10n 19u
    meas tran period_a0 trig v(clk_a) val=0.5 rise=1 td=8.5u targ v(clk_a) val=0.5 rise=21 td=8.5u
    meas tran period_b0 trig v(clk_b) val=0.5 rise=1 td=8.5u targ v(clk_b) val=0.5 rise=21 td=8.5u
    meas tran period_a1 trig v(clk_a) val=0.5 rise=1 td=15u targ v(clk_a) val=0.5 rise=21 td=15u
    meas tran period_b1 trig v(clk_b) val=0.5 rise=1 td=15u targ v(clk_b) val=0.5 rise=21 td=15u
    let ratio = (period_b0/period_a0 + period_a1/period_b1)/2
    let reading = v(word_gain_node)[0]*ratio + v(word_offset_node)[0]
    echo "reading at $supply V, $celsius C: $&reading"
    set reading_value = $&reading
    setplot const
    let readings[k] = $reading_value
    let k = k + 1
  end
end

* the specification's row is at 27 C; the corner temperature is printed beside it
let shift_c = abs(readings[1] - readings[0])
let shift_corner_c = abs(readings[3] - readings[2])
echo "shift_c = $&shift_c"
echo "shift_corner_c = $&shift_corner_c"
.endc
.end
