# The channel file's up-to-date test failed on a machine whose fits end a few digits apart

**Seen (measured).** On a fresh checkout (numpy 2.4.6, scipy 1.17.1 installed from requirements.txt),
`make test` failed test_generated_file_is_up_to_date: `python3 channel/gen_channel.py` wrote a
pkg_channel.spice whose text differed from the committed one in 813 lines, all in numbers. Of its
numbers, 332 differed by more than 1e-5 of their size, none by more than 3.3e-5 (the skin branches'
fit: 195.1330 against 195.1354 nH), and two rounded figures of the comments by one last digit (the
ladder's phase at 10 GHz, -8.67 against -8.68 degrees). The same checkout passed this test in the CI
run of the previous landing.

**Cause (supposed, not measured).** The skin and dielectric fits (least_squares at its default
tolerances around nnls) and the impedance solve (fsolve) stop where their tolerances let them, so
their last digits follow the machine's floating point and libraries; the differences are of that
size, and nothing else in the inputs differs.

**Fix.** `--check` compares the text but for its numbers exactly and each pair of numbers within 1e-4
of the larger or one unit of the last printed digit (counts exactly): gen_channel.py
`same_to_fit_precision`, with tests of a changed value, a doubled one, a swapped sign, two digits, a
node, an added element and a count (tests/test_channel.py). The committed file is unchanged.
