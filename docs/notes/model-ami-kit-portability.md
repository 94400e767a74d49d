# model/ami: the libraries followed the caller's locale and needed glibc 2.36

**Seen (measured).** On the libraries of f81c388:
- after `setlocale(LC_ALL, "de_DE.UTF-8")` in the calling process, every valid AMI_Init failed
  (`'5.14681894' is not a finite number`) and the receiver's out tree wrote `0,000000`;
- `objdump -T` of both libraries listed arc4random@GLIBC_2.36, _dl_find_object@GLIBC_2.35,
  pthread_once and __pthread_key_create@GLIBC_2.34, __libc_single_threaded@GLIBC_2.32 and
  exp@GLIBC_2.29: the loader of a host with an older C library refuses such a library (a version need
  is checked even for a weak symbol);
- a second AMI_Close on the same handle aborted the process (double free), and a quoted `"3.6"` or a hex
  `0x1p+2` was read as a number.

**Cause.** `strtod`, `snprintf` and `std::to_string` follow the process's C locale; the static
libstdc++ and libgcc_eh built on this machine's glibc (2.41) reference that glibc's newest symbols
(random.o through the std::string instances that std::runtime_error pulls in, the unwinder's
_dl_find_object), and libm gave exp a new default version in 2.29; AMI_Close deleted whatever pointer it
was handed.

**Fix.** Numbers are read with `strtod_l` and the "C" locale object after a strict check of the text,
and written with `std::to_chars` (messages in the shortest exact form, `-1e-12`); libgcc is linked
dynamically, and model/ami/ami_compat.cpp binds the others to GLIBC_2.2.5 versions or replaces them
(each with its reason); handles are never-reused ids in a table of live instances, so a second
AMI_Close returns 0. tests/test_ami.py builds a decimal-comma locale and compares both libraries' answers
with the "C" locale's, reads `objdump -T` (nothing newer than GLIBC_2.28 now: GLIBC_2.25 at most), and
runs 800 fuzz cases (seed 1) with those cases among them (model/ami/README.md). Not run: loading the
libraries on a host with glibc 2.28 (no such machine here).
