// ami_common.hpp: what the transmitter and the receiver AMI libraries (jiroa_tx.cpp, jiroa_rx.cpp) share:
// the reader of the AMI parameter string, the strict number readers and writers, the checks of
// AMI_Init's simulator arguments, the table of live instances and the bodies of the three entry points.
//
// Reentrancy: each library has one global, its table of live instances (Instances<M> below: ids,
// pointers and a spin lock); everything else belongs to an instance. The handle that AMI_Init gives the
// simulator is an id in that table, never a pointer, and ids are not reused, so AMI_GetWave or
// AMI_Close on a closed, unknown or other library's handle gets an error instead of touching freed
// memory (a second AMI_Close is harmless). The strings handed back (msg, AMI_parameters_out) are members
// of the instance and stay valid until the next call on it or AMI_Close. Where no instance exists (it
// could not be allocated, the handle is NULL, closed or unknown) the strings handed back are literals.
//
// Locale: no number is read or written through the C library's locale-dependent functions (strtod,
// printf, std::to_string): numbers are written by std::to_chars and read by strtod_l with the "C"
// locale object, so a simulator that has called setlocale (a decimal comma) gets the same answers as
// one in the "C" locale.
//
// The parameter string (IBIS 8.0, the AMI_parameters_in tree): `(root (name value) (name value) ...)`,
// leaves only (these models have no groups), one value each, numbers as the C locale writes them
// (-1.5e-12: an optional '-', decimal digits, an optional exponent; no '+', hex, inf or nan), strings in
// double quotes. These models have no string-valued In parameter, so a quoted value is an error. An
// unknown, missing or repeated name, a group, a value that is not a finite number, an unbalanced
// parenthesis or anything after the tree is an error with a message naming it.
#pragma once
#include <atomic>
#include <charconv>
#include <cmath>
#include <cstdint>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <system_error>
#include <vector>

#include <locale.h>   // newlocale, freelocale, locale_t (POSIX)
#include <stdlib.h>   // strtod_l (glibc)

namespace jiroa {
namespace ami {

struct AmiError {
    std::string what;
};

constexpr size_t kMaxParamString = 1 << 20;   // 1 MB: far beyond any tree of these few parameters
constexpr double kMaxSamplesPerUi = 1e5;      // the phase histogram of the receiver is one bin a sample
constexpr long kMaxRow = 100000000;           // 1e8 samples a row: a bound on what AMI_Init walks
constexpr long kMaxAggressors = 1000;

// ---- Numbers written without the locale: std::to_chars.

// The shortest text that reads back as the same double (-1e-12, 5.14681894, 0.5; nan and inf as such).
inline std::string num(double v) {
    char b[64];
    const auto r = std::to_chars(b, b + sizeof b, v);
    return std::string(b, r.ptr);
}

// As printf's "%.<precision>f" (fixed) or "%.<precision>g" (general) in the "C" locale.
inline std::string num(double v, std::chars_format fmt, int precision) {
    char b[400];   // a fixed double of up to 309 integer digits and the precisions used here
    const auto r = std::to_chars(b, b + sizeof b, v, fmt, precision);
    if (r.ec != std::errc()) return num(v);
    return std::string(b, r.ptr);
}

inline std::string num(long v) {
    char b[32];
    const auto r = std::to_chars(b, b + sizeof b, v);
    return std::string(b, r.ptr);
}
inline std::string num(int v) { return num(static_cast<long>(v)); }
inline std::string num(size_t v) { return num(static_cast<long>(v)); }

// ---- Numbers read without the locale. The text must match the C locale's decimal numbers only:
//     -?(D+(.D*)?|.D+)([eE][-+]?D+)?      (D a decimal digit)
// (no '+' in front, no space, no hex, no inf or nan text, nothing after); false for anything else and
// for a number beyond the range of a double. The matched text is then converted by strtod_l with the
// "C" locale object (newlocale hands back glibc's own, without allocating): correctly rounded and
// blind to the caller's setlocale. (Not std::from_chars: in the static libstdc++ its object pulls in
// std::pmr's memory_resource.o and seven pthread imports of GLIBC_2.34.)
inline bool read_number(const std::string& s, double& v) {
    const size_t n = s.size();
    size_t i = 0, digits = 0;
    auto is_digit = [&](size_t k) { return k < n && s[k] >= '0' && s[k] <= '9'; };
    if (i < n && s[i] == '-') ++i;
    while (is_digit(i)) ++i, ++digits;
    if (i < n && s[i] == '.') {
        ++i;
        while (is_digit(i)) ++i, ++digits;
    }
    if (digits == 0) return false;
    if (i < n && (s[i] == 'e' || s[i] == 'E')) {
        ++i;
        if (i < n && (s[i] == '-' || s[i] == '+')) ++i;
        if (!is_digit(i)) return false;
        while (is_digit(i)) ++i;
    }
    if (i != n) return false;
    const locale_t c = newlocale(LC_ALL_MASK, "C", static_cast<locale_t>(0));
    if (c == static_cast<locale_t>(0)) return false;
    char* end = nullptr;
    v = strtod_l(s.c_str(), &end, c);   // an overflow gives inf (refused), an underflow 0 or a subnormal
    freelocale(c);
    return end == s.c_str() + n && std::isfinite(v);
}

// The leaves of the tree: name -> value (the text of its one value; strings without their quotes, their
// names in `quoted`).
struct ParamTree {
    std::string root;
    std::map<std::string, std::string> leaf;
    std::set<std::string> quoted;
};

inline bool is_space(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v'; }

inline ParamTree parse_tree(const char* s, const std::string& expected_root) {
    if (s == nullptr) throw AmiError{"AMI_parameters_in is NULL"};
    std::string text;
    for (size_t i = 0; s[i] != '\0'; ++i) {
        if (i >= kMaxParamString) throw AmiError{"AMI_parameters_in is longer than 1 MB"};
        text.push_back(s[i]);
    }
    size_t i = 0;
    bool was_quoted = false;   // whether the last atom was a string in double quotes
    auto skip = [&] { while (i < text.size() && is_space(text[i])) ++i; };
    auto atom = [&](const std::string& what) {
        skip();
        was_quoted = false;
        if (i >= text.size()) throw AmiError{"AMI_parameters_in ends where " + what + " should be"};
        if (text[i] == '"') {
            const size_t j = text.find('"', i + 1);
            if (j == std::string::npos) throw AmiError{"AMI_parameters_in: a string is not closed"};
            std::string v = text.substr(i + 1, j - i - 1);
            i = j + 1;
            was_quoted = true;
            return v;
        }
        const size_t j0 = i;
        while (i < text.size() && !is_space(text[i]) && text[i] != '(' && text[i] != ')' && text[i] != '"') ++i;
        if (i == j0) throw AmiError{"AMI_parameters_in: expected " + what + " at character " + num(j0)};
        return text.substr(j0, i - j0);
    };
    auto expect = [&](char c) {
        skip();
        if (i >= text.size() || text[i] != c)
            throw AmiError{std::string("AMI_parameters_in: expected '") + c + "' at character " + num(i)};
        ++i;
    };
    ParamTree t;
    expect('(');
    t.root = atom("the root name");
    if (t.root != expected_root)
        throw AmiError{"AMI_parameters_in: root '" + t.root + "' is not this model's '" + expected_root + "'"};
    for (;;) {
        skip();
        if (i >= text.size()) throw AmiError{"AMI_parameters_in: the root's ')' is missing"};
        if (text[i] == ')') { ++i; break; }
        expect('(');
        const std::string name = atom("a parameter name");
        skip();
        if (i < text.size() && text[i] == '(')
            throw AmiError{"AMI_parameters_in: '" + name + "' is a group; this model's parameters are leaves"};
        const std::string value = atom("the value of " + name);
        const bool value_quoted = was_quoted;
        skip();
        if (i >= text.size() || text[i] != ')')
            throw AmiError{"AMI_parameters_in: '" + name + "' has more than one value or no ')'"};
        ++i;
        if (t.leaf.count(name)) throw AmiError{"AMI_parameters_in: '" + name + "' is repeated"};
        t.leaf[name] = value;
        if (value_quoted) t.quoted.insert(name);
    }
    skip();
    if (i != text.size()) throw AmiError{"AMI_parameters_in: text after the root's ')' at character " + num(i)};
    return t;
}

// Every name of the tree must be one of `names` and every one of `names` must be there.
inline void check_names(const ParamTree& t, const std::vector<std::string>& names) {
    const std::set<std::string> known(names.begin(), names.end());
    for (const auto& kv : t.leaf)
        if (!known.count(kv.first)) throw AmiError{"AMI_parameters_in: '" + kv.first + "' is not a parameter of " + t.root};
    std::string missing;
    for (const auto& n : names)
        if (!t.leaf.count(n)) missing += (missing.empty() ? "" : ", ") + n;
    if (!missing.empty()) throw AmiError{"AMI_parameters_in: missing " + missing};
}

// The value of `name` as a finite number within [lo, hi].
inline double number(const ParamTree& t, const std::string& name, double lo, double hi) {
    const std::string& s = t.leaf.at(name);
    if (t.quoted.count(name))
        throw AmiError{name + " = \"" + s + "\" is a quoted string, not a number (write numbers without quotes)"};
    double v = 0;
    if (!read_number(s, v))
        throw AmiError{name + " = '" + s + "' is not a finite number (write it as -1.5e-12: no '+', hex, spaces, inf or nan)"};
    if (!(v >= lo && v <= hi)) throw AmiError{name + " = " + s + " is outside " + num(lo) + " .. " + num(hi)};
    return v;
}

inline long integer(const ParamTree& t, const std::string& name, long lo, long hi) {
    const double v = number(t, name, static_cast<double>(lo), static_cast<double>(hi));
    if (v != std::floor(v)) throw AmiError{name + " = " + t.leaf.at(name) + " is not a whole number"};
    return static_cast<long>(v);
}

// AMI_Init's simulator arguments: a sample interval and a bit time that are finite and positive, at
// least two samples a UI (a symbol must be seen between its edges) and at most kMaxSamplesPerUi.
inline void check_timing(double ts, double ui) {
    if (!std::isfinite(ts) || !(ts > 0)) throw AmiError{"sample_interval " + num(ts) + " is not a positive finite time"};
    if (!std::isfinite(ui) || !(ui > 0)) throw AmiError{"bit_time " + num(ui) + " is not a positive finite time"};
    if (!(ui / ts >= 2)) throw AmiError{"sample_interval is more than half of bit_time: fewer than two samples a UI"};
    if (!(ui / ts <= kMaxSamplesPerUi)) throw AmiError{"more than 1e5 samples a UI"};
}

inline void check_matrix(const double* h, long row_size, long aggressors) {
    if (h == nullptr) throw AmiError{"impulse_matrix is NULL"};
    if (row_size <= 0) throw AmiError{"row_size " + num(row_size) + ": the impulse response is empty"};
    if (row_size > kMaxRow) throw AmiError{"row_size " + num(row_size) + " exceeds 1e8 samples"};
    if (aggressors < 0 || aggressors > kMaxAggressors)
        throw AmiError{"aggressors = " + num(aggressors) + " is not 0..1000"};
    const long n = row_size * (aggressors + 1);
    for (long i = 0; i < n; ++i)
        if (!std::isfinite(h[i])) throw AmiError{"impulse_matrix[" + num(i) + "] is not finite"};
}

// A string for the parameter tree: quotes and parentheses inside a message would break the tree.
inline std::string quoted(const std::string& s) {
    std::string q;
    for (char c : s) q.push_back(c == '(' ? '[' : c == ')' ? ']' : (c == '"' || static_cast<unsigned char>(c) < 32) ? '\'' : c);
    return "\"" + q + "\"";
}

// ---- The table of live instances: the one global of each library (a class template's static members,
// one table for each instance type M, so each library has its own and neither sees the other's).
// A handle is (tag << 48) | serial: tag a 16-bit hash of the model's root name (a handle of the other
// library is unknown here), serial counting from 1 and never reused (2^48 AMI_Init calls), so a closed
// handle stays closed. The lock is a std::atomic_flag spin lock (no pthread dependency), held only to
// find, add or remove an entry; the model's work runs outside it, so instances run in parallel. An
// instance is claimed (busy) while AMI_GetWave works on it: a second call on the same instance at the
// same time gets an error, and an AMI_Close during it leaves the deletion to the running call.

constexpr std::uint64_t root_tag(const char* s) {
    std::uint32_t h = 2166136261u;   // FNV-1a
    for (; *s; ++s) h = (h ^ static_cast<unsigned char>(*s)) * 16777619u;
    return ((h >> 16) ^ (h & 0xffffu)) | 1u;   // 16 bits, never 0
}
static_assert(root_tag("jiroa_tx") != root_tag("jiroa_rx"), "the two libraries' handles must differ");

template <class M>
struct Instances {
    struct Slot {
        std::uint64_t id;
        M* m;
        bool busy, closed;
    };
    static inline std::atomic_flag lock = ATOMIC_FLAG_INIT;
    static inline std::uint64_t serial = 0;
    static inline std::vector<Slot> live;

    struct Guard {
        Guard() { while (lock.test_and_set(std::memory_order_acquire)) {} }
        ~Guard() { lock.clear(std::memory_order_release); }
    };
    static Slot* find(void* handle) {   // under the lock
        const auto id = static_cast<std::uint64_t>(reinterpret_cast<std::uintptr_t>(handle));
        for (auto& s : live)
            if (s.id == id && !s.closed) return &s;
        return nullptr;
    }
    // A new handle for m, or nullptr when the table cannot grow (m is then the caller's to delete).
    static void* add(M* m) {
        Guard g;
        try {
            live.push_back(Slot{(root_tag(M::kRoot) << 48) | ++serial, m, false, false});
        } catch (...) {
            return nullptr;
        }
        return reinterpret_cast<void*>(static_cast<std::uintptr_t>(live.back().id));
    }
    // The instance of a live handle, marked busy; nullptr (and why) when there is none or it is busy.
    static M* claim(void* handle, bool& busy) {
        Guard g;
        Slot* s = find(handle);
        busy = s && s->busy;
        if (!s || s->busy) return nullptr;
        s->busy = true;
        return s->m;
    }
    static void release(void* handle) {
        M* gone = nullptr;
        {
            Guard g;
            const auto id = static_cast<std::uint64_t>(reinterpret_cast<std::uintptr_t>(handle));
            for (size_t i = 0; i < live.size(); ++i)
                if (live[i].id == id) {
                    live[i].busy = false;
                    if (live[i].closed) gone = live[i].m, live.erase(live.begin() + static_cast<long>(i));
                    break;
                }
        }
        delete gone;
    }
    // Removes a live handle and deletes its instance (or leaves that to the call that has it busy).
    static bool close(void* handle) {
        M* gone = nullptr;
        {
            Guard g;
            Slot* s = find(handle);
            if (!s) return false;
            if (s->busy) {
                s->closed = true;
                return true;
            }
            gone = s->m;
            live.erase(live.begin() + (s - live.data()));
        }
        delete gone;
        return true;
    }
};

// The AMI_parameters_out literal `(ROOT (status "TEXT"))`, made at compile time from M::kRoot, for the
// answers where there is no instance to keep a string.
template <size_t N>
struct Literal {
    char c[N];
};
constexpr size_t length(const char* s) { return *s ? 1 + length(s + 1) : 0; }
template <class M, size_t K>
constexpr Literal<length(M::kRoot) + K + 16> status_tree(const char (&text)[K]) {
    Literal<length(M::kRoot) + K + 16> l{};
    size_t n = 0;
    auto put = [&](const char* s) { for (; *s; ++s) l.c[n++] = *s; };
    put("(");
    put(M::kRoot);
    put(" (status \"");
    put(text);
    put("\"))");
    return l;
}
template <class M>
struct NoInstance {
    static constexpr auto kClosed = status_tree<M>("error: the handle is closed or was not made by this library's AMI_Init");
    static constexpr auto kBusy = status_tree<M>("error: another AMI_GetWave is running on this instance");
};

// ---- The bodies of the three entry points, the same in both libraries. M is the instance (Tx, Rx):
//   std::string msg, out; bool ok; void set_out(status);
//   std::string start(h, row_size, aggressors, ts, ui, tree): reads the tree, works on the impulse
//     matrix and returns the ready message (throws AmiError);
//   void wave(w, n, clock_times): one block of AMI_GetWave;
//   void no_clock(clock_times): what the clock times say when a block fails;
//   static literals kOutOfMemory, kOutOfMemoryOut, kNullHandle, kNullHandleOut, kNoInstanceOut (the
//     strings handed back where there is no instance to keep one), and kRoot (the tree's root).
template <class M>
long ami_init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    M* m = nullptr;
    auto out_of_memory = [&] {
        if (msg) *msg = const_cast<char*>(M::kOutOfMemory);
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(M::kOutOfMemoryOut);
        if (AMI_memory_handle) *AMI_memory_handle = nullptr;
        return 0L;
    };
    try {
        m = new M();
    } catch (...) {
        return out_of_memory();
    }
    long rc = 1;
    try {
        if (AMI_memory_handle == nullptr) throw AmiError{"AMI_memory_handle is NULL"};
        check_matrix(impulse_matrix, row_size, aggressors);
        m->msg = m->start(impulse_matrix, row_size, aggressors, sample_interval, bit_time,
                          parse_tree(AMI_parameters_in, M::kRoot));
        m->set_out("ok");
    } catch (const AmiError& e) {
        m->msg = std::string(M::kRoot) + ": error: " + e.what;
        m->set_out("error: " + e.what);
        m->ok = false;
        rc = 0;
    } catch (const std::exception& e) {
        m->msg = std::string(M::kRoot) + ": error: " + e.what();
        m->set_out(m->msg);
        m->ok = false;
        rc = 0;
    }
    if (AMI_memory_handle == nullptr) {
        delete m;   // nowhere to keep it
        if (msg) *msg = const_cast<char*>(M::kNullHandle);
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(M::kNullHandleOut);
        return rc;
    }
    void* handle = Instances<M>::add(m);   // a failed AMI_Init keeps its instance too: GetWave says why
    if (handle == nullptr) {
        delete m;
        return out_of_memory();
    }
    *AMI_memory_handle = handle;
    if (msg) *msg = const_cast<char*>(m->msg.c_str());
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(m->out.c_str());
    return rc;
}

template <class M>
long ami_get_wave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out, void* AMI_memory) {
    if (AMI_memory == nullptr) {
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(M::kNoInstanceOut);
        M::no_clock(clock_times);
        return 0;
    }
    bool busy = false;
    M* m = Instances<M>::claim(AMI_memory, busy);
    if (m == nullptr) {
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char*>(busy ? NoInstance<M>::kBusy.c : NoInstance<M>::kClosed.c);
        M::no_clock(clock_times);
        return 0;
    }
    struct Release {
        void* h;
        ~Release() { Instances<M>::release(h); }
    } release{AMI_memory};
    long rc = 0;
    try {
        if (!m->ok) throw AmiError{"AMI_Init failed: " + m->msg};
        if (wave_size < 0) throw AmiError{"wave_size " + num(wave_size) + " is negative"};
        if (wave_size > 0 && wave == nullptr) throw AmiError{"wave is NULL"};
        if (wave_size > kMaxRow) throw AmiError{"wave_size exceeds 1e8 samples"};
        for (long i = 0; i < wave_size; ++i)
            if (!std::isfinite(wave[i])) throw AmiError{"wave[" + num(i) + "] is not finite"};
        m->wave(wave, wave_size, clock_times);
        m->set_out(wave_size == 0 ? "ok: empty block" : "ok");
        rc = 1;
    } catch (const AmiError& e) {
        m->set_out("error: " + e.what);
        M::no_clock(clock_times);
    } catch (const std::exception& e) {
        m->set_out(std::string("error: ") + e.what());
        M::no_clock(clock_times);
    }
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(m->out.c_str());
    return rc;
}

// 1 when a live instance was closed; 0 (nothing done) for NULL, a closed or an unknown handle.
template <class M>
long ami_close(void* AMI_memory) {
    if (AMI_memory == nullptr) return 0;
    return Instances<M>::close(AMI_memory) ? 1 : 0;
}

}  // namespace ami
}  // namespace jiroa
