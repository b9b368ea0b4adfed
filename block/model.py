# Model of the first block

import itertools
import sys

INPUTS = ("a", "b", "c", "d", "s")
OUTPUTS = ("y", "y_n", "f", "f_n", "x", "x_n")

# phase time: one ramp of each power clock, 0 to 100 %, at 10 MHz
PHASE_NS = 25.0

# What the block's outputs, which PC3 drives, show in each phase of the cycle.
# They are judged at the end of evaluate and through hold, and not while PC3
# falls. While PC3 is low the rail that was low reads 0, but the one that was
# high keeps a residual near a threshold, because its gate's inputs fell during
# its hold, so that rail is not judged.
OUTPUT_STATE = ("hold", "recover", "wait", "evaluate")


def vectors():
    """Every input vector, a first."""
    for bits in itertools.product((0, 1), repeat=len(INPUTS)):
        yield dict(zip(INPUTS, bits))


def stages(vector):
    """True and complement rails that each phase evaluates, for held inputs."""
    a, b, c, d, s = (vector[name] for name in INPUTS)

    # phase 0, with the select gated by a pair that a tie holds high
    mode = 1
    ab, cd, s0 = a & b, c & d, s & mode

    # phase 1
    m1 = cd if s0 else ab
    cd1, s1 = cd, s0

    # phase 2
    q2, m2, s2 = m1 & cd1, m1, s1

    # phase 3
    y = m2 if s2 else q2
    f = (m2 & (1 - s2)) | q2
    x = q2 ^ m2

    true_rails = ({"ab": ab, "cd": cd, "s0": s0}, {"m1": m1, "cd1": cd1, "s1": s1},
                  {"q2": q2, "m2": m2, "s2": s2}, {"y": y, "f": f, "x": x})
    return [rails | {f"{name}_n": 1 - value for name, value in rails.items()} for rails in true_rails]


def outputs(vector, phase):
    """The block's output rails in one phase of the cycle; None where they are not judged."""
    state = OUTPUT_STATE[phase]
    if state == "recover":
        return dict.fromkeys(OUTPUTS)
    final = stages(vector)[3]
    rails = {name: final[name] for name in OUTPUTS}
    if state == "wait":
        return {name: 0 if value == 0 else None for name, value in rails.items()}
    return rails


def sequence(applied):
    """Output rails in every phase of a run that applies one vector a cycle.

    Each vector holds through phases 0 to 2 of its cycle, and the next may be
    applied in phase 3. Its result shows from phase 3 of that cycle to phase 2
    of the next; before PC3 first evaluates both rails read 0.
    """
    steps = []
    for cycle in range(len(applied) + 1):
        for phase in range(len(OUTPUT_STATE)):
            source = cycle if phase == 3 else cycle - 1
            if source < 0:
                rails = dict.fromkeys(OUTPUTS, 0)
            elif source >= len(applied):
                break
            else:
                rails = outputs(applied[source], phase)
            steps.append((cycle, phase, rails))
    return steps


def main():
    print("a b c d s  phase  state     " + " ".join(OUTPUTS))
    for vector in vectors():
        for phase in range(len(OUTPUT_STATE)):
            rails = outputs(vector, phase)
            shown = " ".join("-" if value is None else str(value) for value in rails.values())
            print(f"{' '.join(str(vector[name]) for name in INPUTS)}  {phase}      {OUTPUT_STATE[phase]:<9} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
