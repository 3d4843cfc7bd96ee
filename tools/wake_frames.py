"""Wake frames in one long stream on the chain model, and the frames that its decisions miss."""

import manchester

SETTLE_BITS = 500
GAP_BITS = 2
HALF_BIT_SAMPLES = 50
PER_HALF = 5
BITS = manchester.PREAMBLE_TAIL + manchester.PATTERN
PARAMETERS = ("n", "ut_mv", "gain", "f_low_hz", "f_high_hz", "noise_white_nv", "noise_flicker_hz")


def stream(frames, carrier_mv, settle_bits=SETTLE_BITS, gap_bits=GAP_BITS):
    """Model stimulus: settle_bits of preamble, then frames each led by gap_bits more preamble bits."""
    bits = (0,) * settle_bits + ((0,) * gap_bits + BITS) * frames
    segments = []
    for level in manchester.halves_of(bits):
        if segments and segments[-1][1] == carrier_mv * level:
            segments[-1] = (segments[-1][0] + HALF_BIT_SAMPLES,) + segments[-1][1:]
        else:
            segments.append((HALF_BIT_SAMPLES, carrier_mv * level, 0.0, 0))
    return segments


def middle(group):
    return group[len(group) // 2]


def majority(group):
    return int(2 * sum(group) > len(group))


def missed_frames(decisions, frames, rule, settle_bits=SETTLE_BITS, gap_bits=GAP_BITS, per_half=PER_HALF):
    """Frames of stream() whose half-bits, each read from its decisions by rule, give bit_errors other than 0."""
    halves = 2 * (settle_bits + frames * (gap_bits + len(BITS)))
    if len(decisions) != halves * per_half or not set(decisions) <= {0, 1}:
        raise manchester.Garbled(f"{len(decisions)} decisions for {halves} half-bits of {per_half}")
    missed = 0
    for frame in range(frames):
        first = 2 * (settle_bits + frame * (gap_bits + len(BITS)) + gap_bits)
        read = [rule(decisions[(first + index) * per_half:(first + index + 1) * per_half])
                for index in range(2 * len(BITS))]
        missed += manchester.bit_errors(read) != 0
    return missed
