// fft.hpp: an in-place radix-2 complex FFT and the real inverse transform that Channel uses to turn a
// one-sided spectrum into a time response.
#pragma once
#include <complex>
#include <vector>

namespace jiroa {

using cplx = std::complex<double>;

// In place, size a power of two; sign -1: forward (sum x e^{-j2pi nk/N}), +1: inverse without 1/N.
void fft(std::vector<cplx>& a, int sign);

// The time samples y[n], n = 0..N-1, of a real signal whose continuous spectrum Y(f) is given at
// f_k = k/(N dt), k = 0..N/2 (one-sided): y[n] = (1/(N dt)) sum_k Y(f_k) e^{j2pi kn/N} over the
// full two-sided set (Y(-f) = conj Y(f)); i.e. the inverse Fourier integral sampled at t = n dt,
// periodic with N dt.
std::vector<double> inverse_real(const std::vector<cplx>& one_sided, int n, double dt);

}  // namespace jiroa
