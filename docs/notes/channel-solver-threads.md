# channel: the generator's AC solutions took seconds each

**Symptom.** `python3 channel/gen_channel.py` took more than 10 minutes and was stopped; one AC
solution of the 109-node single line at one frequency took 7 s.

**Cause.** numpy's multithreaded BLAS on a shared 8-core machine: a 100 x 100 complex solve spent
0.6 s in thread start-up and contention (seen with cProfile: all the time in numpy.linalg.solve/inv).

**Fix.** The generator (and benches/channel_post.py, benches/channel_plot.py) set OMP_NUM_THREADS,
OPENBLAS_NUM_THREADS and MKL_NUM_THREADS to 1 before importing numpy, unless already set. The whole
generator now runs in about 7 s, and the post script in 0.5 s (its inverse transform is a Horner
evaluation on the uniform grid rather than a matrix of exponentials).
