"""Class-tagged dead-band park, the same rule as rtl/adapt.sv, one falling strobe edge per call."""

CODE_MAX = 63
MID_SCALE = 32
Q_SHIFT = 4

LOW, HIGH, PARK, CHECK = 0, 1, 2, 3


class Search:
    """One code's search: find the edge where every class agrees on the near side, cross to the far edge, park between."""

    def __init__(self, confirm, resume, code=MID_SCALE):
        self.confirm = confirm
        self.resume = resume
        self.restart(code)
        self.rail = False

    def restart(self, code, parked=False):
        self.code = code
        self.state = PARK if parked else LOW
        self.pair = False
        self.last_step = 0
        self.armed = False
        self.marks = [0, 0, 0, 0]
        self.run_up = False
        self.edge = 0
        self.edge_rail = False
        self.mirror = False
        self.walk_fresh = not parked

    def _mark(self, cls, limit):
        if self.marks[cls] < limit:
            self.marks[cls] += 1
        return all(m >= limit for m in self.marks)

    def _agree(self, cls, up, track):
        """Count a parked code's agreeing run in every class; a decision the other way starts it again."""
        if up != self.run_up:
            self.run_up = up
            self.marks = [0, 0, 0, 0]
        if self._mark(cls, self.confirm if track else self.resume):
            self.marks = [0, 0, 0, 0]
            return True
        return False

    def next(self, valid, cls, up, may_park=True, track=False):
        """Advance one strobe period; returns True when a tracking code steps."""
        if not valid:
            return False

        # The first decision sets the walk's direction, and the rest of the
        # search runs mirrored when it walks down, so the edge nearer the
        # start is found first and the span is crossed once.
        if self.state == LOW and self.walk_fresh:
            self.walk_fresh = False
            self.mirror = not up
        forward = up != self.mirror
        step = -1 if self.mirror else 1
        far_end = 0 if self.mirror else CODE_MAX
        near_end = CODE_MAX if self.mirror else 0

        # walk in, or back to the last code where every class agrees forward
        if self.state == LOW:
            if forward and not self.armed:
                if self.code == far_end:
                    self._take_low(far_end, True)
                else:
                    self.code += step
            elif not forward:
                # a class that agreed one code on agrees here too, so only the dissenting class restarts
                if not self.armed:
                    self.marks = [0, 0, 0, 0]
                self.armed = True
                self.marks[cls] = 0
                if self.code == near_end:
                    self._take_low(near_end, True)
                else:
                    self.code -= step
            elif self._mark(cls, self.confirm):
                self._take_low(self.code, False)
                if self.code == far_end:
                    self._finish(far_end, True, may_park)
                else:
                    self.code += step
            return False

        # cross to the first code where every class agrees back
        if self.state == HIGH:
            if forward:
                self.marks[cls] = 0
                if self.code == far_end:
                    self._finish(far_end, True, may_park)
                else:
                    self.code += step
            elif self._mark(cls, self.confirm):
                self._finish(self.code, False, may_park)
            return False

        if self.pair:
            return self._pair(cls, up, track)

        # parked: an agreeing run in every class steps the code one LSB, and a
        # step straight back means that every class flips between the two codes
        if self._agree(cls, up, track):
            step = 1 if up else -1
            if self.code != (CODE_MAX if up else 0):
                if self.last_step == -step:
                    self.pair = True
                    self.edge = min(self.code, self.code + step)
                self.last_step = step
                self.code += step
                return True
        return False

    def _pair(self, cls, up, track):
        """Dither between the two codes of a pair, and slide it once every class asks past one end."""
        low = self.edge
        if (self.code == low) == up:
            self.marks = [0, 0, 0, 0]
            self.code = low + 1 if up else low
            return False
        if self._agree(cls, up, track):
            if 0 < low + 1 + (1 if up else -1) <= CODE_MAX:
                self.edge += 1 if up else -1
                self.code += 1 if up else -1
                return True
        return False

    def position(self):
        """Park position in half LSB: a pair sits between its codes."""
        if self.pair and self.state in (PARK, CHECK):
            return 2 * self.edge + 1
        return 2 * self.code

    def carry(self, step):
        """Move a searching code, or its near edge once found, by one LSB."""
        if self.state == LOW and 0 <= self.code + step <= CODE_MAX:
            self.code += step
        elif self.state == HIGH and 0 <= self.edge + step <= CODE_MAX:
            self.edge += step

    def shift(self, step):
        """Move a parked or held code, or a pair, by one LSB."""
        if self.pair:
            if 0 <= self.edge + step < CODE_MAX:
                self.edge += step
                self.code += step
        elif 0 <= self.code + step <= CODE_MAX:
            self.code += step

    def _take_low(self, code, rail):
        self.edge = code
        self.edge_rail = rail
        self.state = HIGH
        self.marks = [0, 0, 0, 0]

    def _finish(self, high_edge, high_rail, may_park):
        self.code = (self.edge + high_edge + 1) >> 1
        self.rail = self.edge_rail or high_rail
        # no code between the edges: every class flips between the two
        self.pair = abs(high_edge - self.edge) == 1 and not self.rail
        if self.pair:
            self.edge = min(self.edge, high_edge)
        self.last_step = 0
        self.marks = [0, 0, 0, 0]
        self.state = PARK if may_park else CHECK
        self.run_up = False


class Adapt:
    """fo and Q searches with the decision classes, mirroring the registers of rtl/adapt.sv.

    fo takes its near edge once q has stopped walking, and holds in CHECK while
    q searches. Every Q_SHIFT half LSB that q moves carry fo's code, its near
    edge or its park one LSB along, because one q LSB moves fo's target by
    about half an fo LSB.
    """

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
        self.q_ref = 2 * q_code
        self.seen = 0

    def q_carry(self):
        """fo LSB by which q's moves since the reference carry fo, with the reference moved on."""
        moved = self.q.position() - self.q_ref
        if abs(moved) < Q_SHIFT:
            return 0
        step = 1 if moved > 0 else -1
        self.q_ref += step * Q_SHIFT
        return step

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
        q_before = q.position()
        q_step = q.next(valid, cls, q_up, track=fo.state == CHECK and q.state == PARK)
        q_parked = q.state == PARK and (q.position() == q_before or q_step)

        fo_before = fo.position()
        fo_state = fo.state
        if fo_state in (LOW, HIGH):
            # fo takes no low edge while q walks
            if fo_state == LOW and q.state == LOW and not q.armed:
                fo.armed = False
                fo.marks = [0, 0, 0, 0]
            fo.next(valid, cls, fo_up, may_park=False)
            if fo.state in (LOW, HIGH):
                fo.carry(self.q_carry())
            if fo.state == CHECK:
                self.seen = 0
        elif not q_parked:
            # hold fo at its code while q searches
            fo.state = CHECK
            fo.marks = [0, 0, 0, 0]
            self.seen = 0
        elif (step := self.q_carry()):
            fo.shift(step)
            fo.marks = [0, 0, 0, 0]
            self.seen = 0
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

        # a parked q counts its agreeing run at one fo position only
        if fo.position() != fo_before and q.state == PARK:
            q.marks = [0, 0, 0, 0]
