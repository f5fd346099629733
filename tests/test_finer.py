from benches.common import finer


def test_half_the_print_step_becomes_the_largest_step():
    deck = "title\n.tran 200n 80u\n.control\nrun\n.endc\n"
    assert finer(deck) == "title\n.tran 200n 80u 0 1e-07\n.control\nrun\n.endc\n"


def test_units_and_fractions():
    assert ".tran 2n 6.5u 0 1e-09\n" in finer("t\n.tran 2n 6.5u\n")
    assert ".tran 2.5n 10u 0 1.25e-09" in finer("t\n.tran 2.5n 10u")
    assert ".tran 20n 80u 0 1e-08" in finer("t\n.TRAN 20n 80u\n")


def test_a_deck_without_a_plain_transient_is_left_alone():
    assert finer("t\n.ac dec 40 10 1g\n") is None
    assert finer("t\n.tran 2n 10u 0 1n\n") is None
