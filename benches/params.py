import argparse

from benches import noise, simulate, trim
from model import receiver


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise", action="store_true", help="the noise-figure estimate at every code in place of the parameters")
    every_code = parser.parse_args().noise

    params, found = trim.parameters(trim.F_TRIM)
    if every_code:
        estimates = noise.estimate(params, found["lo"], range(receiver.CODES))
        simulate.report({f"nf_code{code}_db": estimates[code] for code in range(receiver.CODES)})
    else:
        simulate.report(receiver.figures(params))


if __name__ == "__main__":
    simulate.main(main)
