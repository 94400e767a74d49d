// fft.cpp: see fft.hpp.
#include "fft.hpp"

#include <cmath>

#include "params.hpp"

namespace jiroa {

void fft(std::vector<cplx>& a, int sign) {
    const size_t n = a.size();
    if (n == 0 || (n & (n - 1))) throw ModelError("fft: size is not a power of two");
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        const double ang = sign * 2 * M_PI / static_cast<double>(len);
        const cplx wl(std::cos(ang), std::sin(ang));
        for (size_t i = 0; i < n; i += len) {
            cplx w(1, 0);
            for (size_t k = 0; k < len / 2; ++k) {
                cplx u = a[i + k], v = a[i + k + len / 2] * w;
                a[i + k] = u + v;
                a[i + k + len / 2] = u - v;
                w *= wl;
            }
        }
    }
}

std::vector<double> inverse_real(const std::vector<cplx>& y, int n, double dt) {
    if (static_cast<int>(y.size()) != n / 2 + 1) throw ModelError("inverse_real: spectrum size is not N/2+1");
    std::vector<cplx> a(n);
    a[0] = cplx(y[0].real(), 0);
    for (int k = 1; k < n / 2; ++k) a[k] = y[k], a[n - k] = std::conj(y[k]);
    a[n / 2] = cplx(y[n / 2].real(), 0);
    fft(a, +1);
    std::vector<double> out(n);
    const double scale = 1.0 / (n * dt);
    for (int i = 0; i < n; ++i) out[i] = a[i].real() * scale;
    return out;
}

}  // namespace jiroa
