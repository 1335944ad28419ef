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

    for row, predicted in zip(measured, table):
        print(f"code {row['code']}: gain {row['gain_db']:.2f} dB, s11 {row['s11_db']:.1f} dB, "
              f"bw {row['bw_mhz']:.1f} MHz, pole {row['pole_mhz']:.1f} MHz; "
              f"model gain {predicted['gain_db']:.2f} dB, s11 {predicted['s11_db']:.1f} dB")
    if tester_code == model_code:
        print(f"the tester and the model both choose code {tester_code}")
    else:
        print(f"the tester chooses code {tester_code} and the model code {model_code}: "
              f"{measured[tester_code]['gain_db']:.2f} dB against {measured[model_code]['gain_db']:.2f} dB")
    simulate.report({
        "tester_code": tester_code,
        "model_code": model_code,
        "tester_gain_db": measured[tester_code]["gain_db"],
        "tester_s11_db": measured[tester_code]["s11_db"],
        "model_code_gain_db": measured[model_code]["gain_db"],
        "model_gain_db": table[model_code]["gain_db"],
        "gain_code4_db": measured[4]["gain_db"],
        "span_db": measured[-1]["gain_db"] - measured[0]["gain_db"],
    })


if __name__ == "__main__":
    simulate.main(main)
