# Race bisection missed the capture edge at ff_hot

In the CI run of commit d846111 the race bench at ff_hot, TM = 11 and 8 uA counted one error: its four runs on the capture edge all captured, so the bisection never reached a refusal. The row showed no value there only because the run at tt had timed out.

The bench placed its window from the release that puts RDY on TOUT, and took that release from the delay of a run released 0.5 ns before the time-out. At ff_hot that delay was 350 ps, but near TOUT it was 301 to 304 ps. The estimate therefore put RDY 49 ps before TOUT, and the window's upper end, 27.5 ps later, still lay 21.5 ps before TOUT. The edge lay in the last 8.6 ps of the window, which a bisection of its middles never tests. The runs with the input below found it between 28 and 18 ps before TOUT.

The window now reaches 110 ps on each side of the estimate, so four steps bracket the edge to 13.75 ps. Every capture in the bisection also corrects the estimate with its own delay, so that the later runs put RDY on TOUT and after it as they intend.
