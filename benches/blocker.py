from benches import receiver, simulate, trim
from measure import rf

F_LO = trim.F_TRIM
TONE_DBM = receiver.TONE_DBM
BLOCKER_DBM = -15.0
# the lone tone's gain is within 0.02 dB of its settled value from 90 ns at ss_1v14_85
FIRST_SETTLE = 100e-9
# after each blocker step the gain is within 0.02 dB from 150 ns at ss_1v14_m40 (170 ns at ss_1v14_85)
SETTLE = 150e-9
FIRST = FIRST_SETTLE + receiver.WINDOW
SEGMENT = SETTLE + receiver.WINDOW


def main():
    code, _, _, _ = trim.chosen_code()
    tone = F_LO + receiver.F_TONE
    above, below = tone + 50e6, tone - 50e6

    # tone alone, then the blocker above it, then below it, in one transient
    tones_at = [(tone, TONE_DBM, 0.0, None), (above, BLOCKER_DBM, FIRST, FIRST + SEGMENT),
                (below, BLOCKER_DBM, FIRST + SEGMENT, None)]
    t, wave = receiver.simulate_receiver(F_LO, code, tones_at, FIRST + 2 * SEGMENT, "blocker")
    emf = receiver.emf_amplitude(TONE_DBM)

    gains, responses = {}, {}
    for name, start, blocker in (("alone", FIRST_SETTLE, None), ("above", FIRST + SETTLE, above),
                                 ("below", FIRST + SEGMENT + SETTLE, below)):
        extra_rf = [blocker] if blocker else []
        extra_bb = [abs(blocker - F_LO)] if blocker else []
        result = receiver.measure_window(t, wave, F_LO, start, [receiver.F_TONE], emf, extra_rf, extra_bb)
        gains[name] = result["gain_db"]
        responses[name] = result["response"][receiver.F_TONE]

    # a compressed tia raises the mixer's input resistance and lifts the port voltage, which hides part
    # of the drop from the port-referenced gain, so the drop against the source emf is printed beside it
    drops = {name: gains["alone"] - gains[name] for name in ("above", "below")}
    emf_drops = {name: rf.gain_db(responses["alone"], responses[name]) for name in ("above", "below")}
    worst, _ = rf.worst_drop_db(drops)
    worst_emf, _ = rf.worst_drop_db(emf_drops)
    simulate.report({"code": code, "gain_alone_db": gains["alone"], "drop_above_db": drops["above"],
                     "drop_below_db": drops["below"], "drop_db": worst, "drop_emf_above_db": emf_drops["above"],
                     "drop_emf_below_db": emf_drops["below"], "drop_emf_db": worst_emf})


if __name__ == "__main__":
    simulate.main(main)
