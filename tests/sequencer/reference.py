# Sequencer reference

SYNC_STAGES = 2
COMP_COUNT = 30
DRIVE_COUNT = 50
ENABLES = ("bias_en", "comp_en", "drv_en", "pd_n")
OUTPUTS = ENABLES + ("clk_run", "ready")


class Sequencer:
    """Expected outputs of hb_sequencer, stepped per pad clock edge and per pin change.

    The sequencer's own clock ticks on a pad edge only while it is released and not
    yet awake. Its wake-up count starts at zero on the first tick after the two
    synchronising ticks.
    """

    def __init__(self, comp_count=COMP_COUNT, drive_count=DRIVE_COUNT):
        self.comp_count = comp_count
        self.drive_count = drive_count
        self.released = False
        self.ticks = 0

    def set_inputs(self, pd, reset_n):
        self.released = bool(reset_n) and not pd
        if not self.released:
            self.ticks = 0

    def tick_of(self, count):
        return SYNC_STAGES + 1 + count

    @property
    def awake(self):
        return self.ticks >= self.tick_of(self.drive_count)

    def edge(self):
        """Take one rising pad clock edge and say whether the own clock ticked."""
        if not self.released or self.awake:
            return False
        self.ticks += 1
        return True

    def outputs(self):
        driving = int(self.awake)
        return {
            "bias_en": int(self.ticks >= self.tick_of(0)),
            "comp_en": int(self.ticks >= self.tick_of(self.comp_count)),
            "drv_en": driving,
            "pd_n": driving,
            "clk_run": int(self.released and not self.awake),
            "ready": driving,
        }
