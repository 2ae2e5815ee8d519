"""Class-tagged dead-band park, the same rule as rtl/adapt.sv, one falling strobe edge per call."""

CODE_MAX = 63
MID_SCALE = 32
Q_TOLERANCE = 1

LOW, HIGH, PARK, CHECK = 0, 1, 2, 3


class Search:
    """One code's search: find the last all-up code, cross to the first all-down code, park between."""

    def __init__(self, confirm, resume, code=MID_SCALE):
        self.confirm = confirm
        self.resume = resume
        self.restart(code)
        self.rail = False

    def restart(self, code, parked=False):
        self.code = code
        self.state = PARK if parked else LOW
        self.armed = False
        self.marks = [0, 0, 0, 0]
        self.run_up = False
        self.edge = 0
        self.edge_rail = False

    def _mark(self, cls, limit):
        if self.marks[cls] < limit:
            self.marks[cls] += 1
        return all(m >= limit for m in self.marks)

    def next(self, valid, cls, up, may_park=True, track=False):
        """Advance one strobe period; returns True when a tracking code steps."""
        if not valid:
            return False

        # walk in, or back down to the last all-up code
        if self.state == LOW:
            if up and not self.armed:
                if self.code == CODE_MAX:
                    self._take_low(CODE_MAX, True)
                else:
                    self.code += 1
            elif not up:
                # a class that agreed one code up agrees here too, so only the dissenting class restarts
                if not self.armed:
                    self.marks = [0, 0, 0, 0]
                self.armed = True
                self.marks[cls] = 0
                if self.code == 0:
                    self._take_low(0, True)
                else:
                    self.code -= 1
            elif self._mark(cls, self.confirm):
                self._take_low(self.code, False)
                if self.code == CODE_MAX:
                    self._finish(CODE_MAX, True, may_park)
                else:
                    self.code += 1
            return False

        # cross to the first all-down code
        if self.state == HIGH:
            if up:
                self.marks[cls] = 0
                if self.code == CODE_MAX:
                    self._finish(CODE_MAX, True, may_park)
                else:
                    self.code += 1
            elif self._mark(cls, self.confirm):
                self._finish(self.code, False, may_park)
            return False

        # parked: resume after an agreeing run in every class, or step one LSB while tracking
        if up != self.run_up:
            self.run_up = up
            self.marks = [0, 0, 0, 0]
        if self._mark(cls, self.confirm if track else self.resume):
            at_rail = self.code == (CODE_MAX if up else 0)
            if track:
                self.marks = [0, 0, 0, 0]
                if not at_rail:
                    self.code += 1 if up else -1
                    return True
            elif not at_rail:
                self.restart(self.code + (1 if up else -1))
                self.armed = not up
        return False

    def _take_low(self, code, rail):
        self.edge = code
        self.edge_rail = rail
        self.state = HIGH
        self.marks = [0, 0, 0, 0]

    def _finish(self, high_edge, high_rail, may_park):
        self.code = (self.edge + high_edge + 1) >> 1
        self.rail = self.edge_rail or high_rail
        self.marks = [0, 0, 0, 0]
        self.state = PARK if may_park else CHECK
        self.run_up = False

    def reopen(self):
        self.state = LOW
        self.armed = False
        self.marks = [0, 0, 0, 0]


class Adapt:
    """fo and Q searches with the decision classes, mirroring the registers of rtl/adapt.sv."""

    def __init__(self, confirm=1, resume=2):
        self.confirm = confirm
        self.resume = resume
        self.reset()

    def reset(self):
        self.fo = Search(self.confirm, self.resume)
        self.q = Search(self.confirm, self.resume)
        self.data_last = False
        self.trans_last = False
        self.primed = 0
        self.preset(MID_SCALE, MID_SCALE)

    def preset(self, fo_code, q_code, parked=False):
        self.fo.restart(fo_code, parked)
        self.q.restart(q_code, parked)
        self.fo.rail = False
        self.q.rail = False
        self.q_ref = q_code
        self.seen = 0

    def outputs(self):
        return (self.fo.code, self.q.code, self.fo.state == PARK, self.q.state == PARK,
                self.fo.rail, self.q.rail)

    def step(self, data, dec_lp, dec_bp, preset=None):
        """One falling strobe edge. preset is None or (fo_code, q_code)."""
        data = bool(data)
        transition = data != self.data_last
        valid = transition and self.primed == 2
        cls = (2 if data else 0) + (1 if self.trans_last else 0)
        self.data_last = data
        self.trans_last = transition
        self.primed = min(self.primed + 1, 2)

        if preset is not None:
            self.preset(*preset)
            return

        fo_up = bool(dec_lp) != data
        q_up = bool(dec_bp) == data
        fo, q = self.fo, self.q

        # q first, tracking by single steps while fo checks
        q_before = q.code
        q_step = q.next(valid, cls, q_up, track=fo.state == CHECK and q.state == PARK)
        q_parked = q.state == PARK and (q.code == q_before or q_step)

        fo_before = fo.code
        fo_state = fo.state
        if fo_state in (LOW, HIGH):
            # fo takes no low edge while q searches, so its span is measured at one q code
            if fo_state == LOW and not q_parked:
                fo.armed = False
                fo.marks = [0, 0, 0, 0]
            fo.next(valid, cls, fo_up, may_park=False)
            if fo_state == LOW and fo.state == HIGH:
                self.q_ref = q.code
            if fo.state == CHECK:
                self.seen = 0
        elif not q_parked:
            # hold fo at its code while q searches
            fo.state = CHECK
            fo.marks = [0, 0, 0, 0]
            self.seen = 0
        elif abs(q.code - self.q_ref) > Q_TOLERANCE:
            # q parked away from the code that fo's span was measured at
            fo.reopen()
        else:
            fo_step = fo.next(valid, cls, fo_up, track=fo_state == CHECK)
            if fo_step or q_step:
                self.seen = 0
            elif fo_state == CHECK and fo.state == CHECK and valid:
                # park once both codes sit inside their spans, each decision seen both ways
                self.seen |= 1 << (2 * fo_up) | 2 << (2 * q_up)
                if self.seen == 15:
                    fo.state = PARK
                    fo.marks = [0, 0, 0, 0]

        # a parked q counts its agreeing run at one fo code only
        if fo.code != fo_before and q.state == PARK:
            q.marks = [0, 0, 0, 0]
