import argparse
from concurrent.futures import ThreadPoolExecutor

from benches import receiver, simulate, trim
from model import receiver as model


def sweep(jobs):
    """Gain and S11 of the whole receiver at every code, as a production tester reads them."""
    simulate.write_cells()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda code: receiver.receive(trim.F_TRIM, code, f"trim_code{code}"), range(model.CODES)))
    return [{"code": code, **result} for code, result in enumerate(results)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=8)
    jobs = parser.parse_args().jobs
    if jobs < 1:
        raise ValueError(f"--jobs must be at least 1, not {jobs}")

    model_code, table, _, _ = trim.chosen_code()
    measured = sweep(jobs)
    tester_code = model.choose_code(measured)

    figures = {"tester_code": tester_code, "model_code": model_code}
    for row, predicted in zip(measured, table):
        code = row["code"]
        figures |= {
            f"gain_code{code}_db": row["gain_db"], f"s11_code{code}_db": row["s11_db"],
            f"model_gain_code{code}_db": predicted["gain_db"], f"model_s11_code{code}_db": predicted["s11_db"],
            f"bw_code{code}_mhz": row["bw_mhz"], f"pole_code{code}_mhz": row["pole_mhz"],
        }
    simulate.report(figures)


if __name__ == "__main__":
    simulate.main(main)
