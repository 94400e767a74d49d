// ami_compat.cpp: compiled into both AMI libraries so that they import nothing newer than GLIBC_2.28
// (a simulation host may run an older C library than the machine that built the kit: the dynamic
// loader refuses a library with a version need its libc lacks, even one of a weak symbol).
//
// Each definition below is hidden and, being in an object of the link, takes precedence over the C
// library's symbol of the same name for every reference in the link: ours, the model's
// (libjiroa_model.a) and the static libstdc++'s. Where it must call the C library, it calls an
// older version of the same function, bound by `.symver`. tests/test_ami.py reads `objdump -T` of
// both libraries and fails on any GLIBC_ version above 2.28; a new import that it finds gets its
// piece here.
//
// Not here: _dl_find_object@GLIBC_2.35, from the static libgcc_eh's unwinder. The libraries link
// libgcc dynamically instead (no -static-libgcc in model/model.mk): libgcc_s.so.1's unwinder is the
// host's own and its GCC_* versions are old.
#include <cerrno>
#include <cstddef>
#include <sys/random.h>   // getrandom, GLIBC_2.25

#define JIROA_HIDDEN __attribute__((visibility("hidden")))

extern "C" {

// exp: glibc 2.29 gave exp a new default version (exp@@GLIBC_2.29, the same algorithm without the old
// SVID error wrapper). exp@GLIBC_2.2.5 is that wrapper around the same code: the same results, errno
// set on overflow as C requires. Called by the receiver's filter and the model's blocks.
double jiroa_exp_glibc_2_2_5(double);
__asm__(".symver jiroa_exp_glibc_2_2_5, exp@GLIBC_2.2.5");
JIROA_HIDDEN double exp(double x) { return jiroa_exp_glibc_2_2_5(x); }

// __libc_single_threaded (GLIBC_2.32): libstdc++ reads it to skip atomic operations in a process that
// has one thread. 0 says "maybe more than one thread": libstdc++ then always uses the atomic path,
// which is right in any process (a simulator may call the libraries from many threads).
JIROA_HIDDEN char __libc_single_threaded = 0;

// pthread_once, __pthread_key_create (GLIBC_2.34, weak references in libstdc++'s thread layer: glibc
// 2.34 moved them from libpthread into libc under a new version). The GLIBC_2.2.5 versions are the same
// functions in libc. The types are those of the x86-64 glibc ABI: pthread_once_t is int, pthread_key_t
// unsigned int.
int jiroa_pthread_once_glibc_2_2_5(int*, void (*)(void));
__asm__(".symver jiroa_pthread_once_glibc_2_2_5, pthread_once@GLIBC_2.2.5");
JIROA_HIDDEN int pthread_once(int* once, void (*init)(void)) { return jiroa_pthread_once_glibc_2_2_5(once, init); }

int jiroa_pthread_key_create_glibc_2_2_5(unsigned int*, void (*)(void*));
__asm__(".symver jiroa_pthread_key_create_glibc_2_2_5, __pthread_key_create@GLIBC_2.2.5");
JIROA_HIDDEN int __pthread_key_create(unsigned int* key, void (*destructor)(void*)) {
    return jiroa_pthread_key_create_glibc_2_2_5(key, destructor);
}

// arc4random (GLIBC_2.36): referenced by libstdc++'s std::random_device (random.o), which the static
// libstdc++ pulls in with its std::string instances (cow-string-inst.o, through std::runtime_error);
// the libraries never draw a random number. Four bytes from getrandom (GLIBC_2.25) instead, retried
// on an interruption; like arc4random it does not fail (it traps if the kernel has no getrandom).
JIROA_HIDDEN unsigned int arc4random(void) {
    unsigned int v = 0;
    unsigned char* p = reinterpret_cast<unsigned char*>(&v);
    std::size_t got = 0;
    while (got < sizeof v) {
        const long r = getrandom(p + got, sizeof v - got, 0);
        if (r > 0)
            got += static_cast<std::size_t>(r);
        else if (r < 0 && errno != EINTR)
            __builtin_trap();
    }
    return v;
}

}  // extern "C"
