from benches import receiver, simulate, trim

CODES = (4, 0, 7)


def main():
    figures = {}
    for code in CODES:
        result = receiver.receive(trim.F_TRIM, code, f"receiver_code{code}")
        for name in ("gain_db", "s11_db", "bw_mhz", "pole_mhz"):
            quantity, unit = name.rsplit("_", 1)
            figures[f"{quantity}_code{code}_{unit}"] = result[name]
    simulate.report(figures)


if __name__ == "__main__":
    simulate.main(main)
