from benches import simulate, stability_post


def main():
    stability_post.report_margins("loop", ("open inputs", "source on"))


if __name__ == "__main__":
    simulate.main(main)
