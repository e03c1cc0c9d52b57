"""Reader of the controller log written during a d_cosim run."""


class CosimLog:
    def __init__(self):
        self.events = []
        self.bits = []
        self.smp_falls = []
        self.memory = None
        self.points = None


def read_log(path):
    """Parse events.txt; any line not understood is an error."""
    log = CosimLog()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                kind = fields[0]
                if kind == "event" and len(fields) == 6:
                    log.events.append((float(fields[1]), int(fields[2]), int(fields[3]),
                                       int(fields[4]), int(fields[5])))
                elif kind == "bit" and len(fields) == 3:
                    log.bits.append((float(fields[1]), int(fields[2])))
                elif kind == "smp" and len(fields) == 2:
                    log.smp_falls.append(float(fields[1]))
                elif kind == "memory" and len(fields) == 4:
                    log.points = int(fields[2])
                    text = fields[3]
                    if len(text) != 64 or set(text) - {"0", "1"}:
                        raise ValueError("memory must be 64 binary digits")
                    # the log writes bit 63 first
                    log.memory = [int(text[63 - p]) for p in range(log.points)]
                else:
                    raise ValueError("unknown record")
            except ValueError as error:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}' ({error})")
    return log
