# Stopped budget run linearized past its end

To save the idle tail after EOC, the budget bench now ends its transient with `stop when` once EOC has risen. In a small trial deck, `linearize` after such a stop still filled the grid up to the end time of `.tran`. The points after the stop were 0 V except the last, so a script that trusted the record would have read signals that collapse after EOC (plain ngspice runs, ngspice-45).

The deck now writes the raw points, and `scripts/budget.py` puts them on the deck's 50 ps grid by linear interpolation, which is what `linearize` does. The last raw point is kept, so the grid ends just past EOC's crossing. A record that is already uniform is used as it is. At tt the stopped run gave every figure of the whole run to six digits, with 105 CPU-seconds in place of 144 (plain ngspice runs of the CI's deck, extracted core).
