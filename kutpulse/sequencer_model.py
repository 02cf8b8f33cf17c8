"""Reference model of the wake-up sequencer, written from the Sequencer section of the architecture.

It is event driven: the bench calls edge() for every change of CLK, PD, POL or MASK and reads outputs() after it.

    synchroniser   two flip-flops on the rising CLK edge, set at once by PD;   asleep = first or second set
    clock gate     the falling-edge registers are clocked only where bias_en was high through the CLK-high phase
    wake           at the first gated falling edge with the synchroniser clear: MASK is loaded into the count,
                   and tap_en rises there if MASK = 0, else at the falling edge that brings the count to zero
    sleep          at a gated falling edge with the synchroniser set: tap_en falls, and the bias hold takes the
                   value of tap_en before that edge, so bias_en falls one period after tap_en
    bias_en        = not second stage  or  bias hold; while it is low the wake, tap and polarity registers are held
                   clear
    tap_en         = registered tap, so PD acts at the falling edge: raised while CLK is low, it lets the next
                   rising edge send its pulse and stops the one after
    pol_q          POL registered on every gated falling edge, low while asleep
"""


class Sequencer:
    def __init__(self):
        self.clk = 0
        self.pd = 1
        self.pol = 0
        self.mask = 0
        # Power-up state: the synchroniser is set by PD; the falling-edge registers start cleared, which the reset
        # sequence (PD high for three CLK cycles) guarantees in the circuit.
        self.first = 1
        self.second = 1
        self.awake = 0
        self.tap = 0
        self.count = 0
        self.hold = 0
        self.pol_q = 0
        self.gate_open = 0

    # DERIVED SIGNALS

    def asleep(self):
        return self.first | self.second

    def bias_en(self):
        return int((not self.second) or self.hold)

    def tap_en(self):
        return self.tap

    def outputs(self):
        return {"bias_en": self.bias_en(), "tap_en": self.tap_en(), "pol_q": self.pol_q}

    # EVENTS

    def set_inputs(self, clk=None, pd=None, pol=None, mask=None):
        """Apply one change of the inputs; CLK edges are handled after the level inputs of the same instant."""
        if pd is not None:
            self.pd = pd
            if pd:
                self.first = 1
        if pol is not None:
            self.pol = pol
        if mask is not None:
            self.mask = mask
        if clk is not None and clk != self.clk:
            self.clk = clk
            if clk:
                self._rising()
            else:
                self._falling()
        self._latches()

    def _latches(self):
        if not self.bias_en():
            self.awake, self.tap, self.count, self.pol_q = 0, 0, 0, 0
        if self.clk:
            # the clock gate's latch is open while CLK is high and follows bias_en
            self.gate_open = self.bias_en()

    def _rising(self):
        self.second = self.first
        self.first = self.pd

    def _falling(self):
        if not self.gate_open:
            return
        asleep = self.asleep()
        tap_before = self.tap
        if asleep:
            self.awake, self.tap, self.count = 0, 0, 0
        elif not self.awake:
            self.awake, self.tap, self.count = 1, int(self.mask == 0), self.mask
        elif self.count:
            self.tap = int(self.count == 1)
            self.count -= 1
        self.hold = int((not self.second) or tap_before)
        self.pol_q = int(self.pol and not asleep)
