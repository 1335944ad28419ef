from concurrent.futures import ThreadPoolExecutor

from benches import receiver, simulate, trim

CODES = (4, 0, 7)


def main():
    simulate.write_cells()
    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        results = list(pool.map(lambda code: receiver.receive(trim.F_TRIM, code, f"receiver_code{code}"), CODES))
    figures = {}
    for code, result in zip(CODES, results):
        for name in ("gain_db", "s11_db", "bw_mhz", "pole_mhz"):
            quantity, unit = name.rsplit("_", 1)
            figures[f"{quantity}_code{code}_{unit}"] = result[name]
    simulate.report(figures)


if __name__ == "__main__":
    simulate.main(main)
