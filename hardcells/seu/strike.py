import dataclasses

# CHARGE COLLECTION
TAU_RISE = 50e-12
TAU_FALL = 164e-12
PROTECTIVE_SHARE = 0.5  # charge of the PMOS drain of a protective pair over that of its NMOS drain

# SEARCH RANGE
CEILING_FC = 200.0
BISECTION_STEPS = 10
SWEEP_STEP_FC = 2.0

NMOS = "nmos"
PMOS = "pmos"


@dataclasses.dataclass(frozen=True)
class Drain:
    net: str
    kind: str  # NMOS draws current out of the net, PMOS pushes it in
    share: float = 1.0  # of the target's charge

    def __post_init__(self):
        if self.kind not in (NMOS, PMOS):
            raise ValueError(f"a drain is nmos or pmos, not {self.kind!r}")


@dataclasses.dataclass(frozen=True)
class Outcome:
    """What one strike did, read once the strike has settled."""

    charge_fc: float
    upset: bool  # Q is wrong
    latent: bool  # Q holds, but a net of the holding latch stayed flipped
    injected_fc: tuple  # integral of each source's current
    nominal_fc: tuple
    slow: bool = False  # read at the end of a longer run, because Q or the latch had not settled
    simulations: int = 1  # transient runs that the strike took, one for each reading

    @property
    def integral_error(self):
        """Worst share by which a source's measured charge misses its nominal one."""
        return max((abs(measured - nominal) / nominal for measured, nominal in zip(self.injected_fc, self.nominal_fc) if nominal),
                   default=0.0)


@dataclasses.dataclass(frozen=True)
class Found:
    """The least upsetting charge that a search found, or None above CEILING_FC, and its runs in order."""

    charge_fc: float | None
    runs: tuple


def amplitude(charge, tau_rise=TAU_RISE, tau_fall=TAU_FALL):
    """Peak of EXP(0 I0 t0 tau_rise t0 tau_fall) whose integral is charge (C)."""
    if not tau_fall > tau_rise > 0:
        raise ValueError(f"tau_fall {tau_fall:g} s must exceed tau_rise {tau_rise:g} s")
    return charge / (tau_fall - tau_rise)
