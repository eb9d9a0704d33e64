* A made-up top for tests/test_datasheet.py: two blocks.
*
*   in0 --> a --> out
*
* Ports:
*   vdd vss      supply
*   in0..in1     the inputs (in1 the MSB)
*   out          the output, driven by a's
*                transistor m2
*   spare        a port that nothing inside uses
.subckt rudi vdd vss in0 in1 out
+ spare
xa vdd vss in0 in1 out a
xb vdd vss out b
cw_out out vss {cwire}
.ends rudi
