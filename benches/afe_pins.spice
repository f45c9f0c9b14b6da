* The analog front end's digital pins held still, a bench part.
* Range HG from the parameter high_gain, trim EQ2..EQ0 from the parameter
* eq_code, IDAC at its reset code 100000 with the half bit 0 (the logic's mid
* code), comparator clock low, chopper straight.
* The decks that include this one give the photodiode stand-in on PD and the
* loop connections (FB, RFB).
xhg   HG  logic_in level={high_gain}
xeq2  EQ2 logic_in level={floor(eq_code/4)}
xeq1  EQ1 logic_in level={floor(eq_code/2)-2*floor(eq_code/4)}
xeq0  EQ0 logic_in level={eq_code-2*floor(eq_code/2)}
xd0   d0  logic_in level=0
xd1   d1  logic_in level=0
xd2   d2  logic_in level=0
xd3   d3  logic_in level=0
xd4   d4  logic_in level=0
xd5   d5  logic_in level=1
xdh   dh  logic_in level=0
xdb0  db0 logic_in level=1
xdb1  db1 logic_in level=1
xdb2  db2 logic_in level=1
xdb3  db3 logic_in level=1
xdb4  db4 logic_in level=1
xdb5  db5 logic_in level=0
xdbh  dbh logic_in level=1
xcclk cclk logic_in level=0
xswp  swp  logic_in level=0
