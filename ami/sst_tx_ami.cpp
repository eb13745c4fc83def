// sst_tx IBIS-AMI transmitter: the de-emphasis taps of the driver, one setting a simulation

#include <cctype>
#include <cmath>
#include <cstdio>
#include <new>
#include <stdexcept>
#include <string>
#include <vector>

#ifndef SST_TX_TAPS
#error "SST_TX_TAPS must name the parameter file (make ami sets it)"
#endif

namespace {

struct Setting {
    int setting;
    double transition;  // differential pad level of a transition bit, V
    double steady;      // differential pad level of a non-transition bit, V
    double main;        // c0 of c0 d(n) + c1 d(n - 1), as a fraction of the transition level
    double post;        // c1
    double delay;       // post-cursor delay beyond one UI, in UI
};

// corner of the parameter file
#define SST_TX_CORNER(name) constexpr const char corner[] = #name;
#define SST_TX_SETTING(k, transition, steady, main, post, delay)
#include SST_TX_TAPS
#undef SST_TX_CORNER
#undef SST_TX_SETTING

// one row a setting
#define SST_TX_CORNER(name)
#define SST_TX_SETTING(k, transition, steady, main, post, delay) {k, transition, steady, main, post, delay},
constexpr Setting settings[] = {
#include SST_TX_TAPS
};
#undef SST_TX_CORNER
#undef SST_TX_SETTING

constexpr int setting_count = sizeof(settings) / sizeof(settings[0]);
constexpr int highest = setting_count - 1;

constexpr double magnitude(double x) { return x < 0 ? -x : x; }

constexpr bool in_order() {
    for (int k = 0; k < setting_count; ++k)
        if (settings[k].setting != k) return false;
    return true;
}

constexpr bool levels_sound() {
    for (const Setting &row : settings)
        if (!(row.transition > 0 && row.steady > 0 && row.steady <= row.transition * 1.0001)) return false;
    return true;
}

// The taps are normalised so that a transition bit has the setting-0 swing, which the
// buffer's own tables carry.
constexpr bool taps_match_levels() {
    for (const Setting &row : settings) {
        if (magnitude(row.main - row.post - 1.0) > 2e-4) return false;
        if (magnitude(row.main + row.post - row.steady / row.transition) > 2e-4) return false;
    }
    return true;
}

constexpr bool delays_sound() {
    for (const Setting &row : settings)
        if (!(row.delay >= 0 && row.delay <= 0.5)) return false;
    return true;
}

static_assert(setting_count == 17, "parameter file: expected 17 settings, 0 to 16");
static_assert(in_order(), "parameter file: settings must run 0 to 16 in order");
static_assert(levels_sound(), "parameter file: a level is not positive or a steady level exceeds its transition");
static_assert(taps_match_levels(), "parameter file: taps do not match the levels (c0 - c1 = 1, c0 + c1 = Vs / Vt)");
static_assert(delays_sound(), "parameter file: a post-cursor delay is outside 0 to 0.5 UI");
static_assert(settings[0].post == 0.0, "parameter file: setting 0 must have no post-cursor");

// Bit times from 100 ps to 10 ns cover every rate a board simulation would try and catch a units
// slip (400 for 400e-12). The post-cursor needs a history of 1.5 UI, so 100,000 samples a UI keeps
// it near 1.2 MB, far above the tens to hundreds of samples a UI that channel simulators use.
constexpr double shortest_bit = 100e-12;
constexpr double longest_bit = 10e-9;
constexpr double most_samples = 100000;
constexpr const char root[] = "sst_tx_ami";
constexpr const char refused[] = "sst_tx_ami refused: ";

struct Refusal {
    std::string text;
};

struct Instance {
    Setting row;
    long whole = 0;               // post-cursor lag in samples, 1 + delay UI, split into whole
    double fraction = 0.0;        // and fractional parts
    std::vector<double> history;  // last input samples of GetWave, oldest first
    std::string message;
    std::string parameters_out;
};

// parameter string

struct Node {
    std::string name;
    std::vector<std::string> values;
    std::vector<Node> branches;
};

class Reader {
  public:
    explicit Reader(const char *text) : at(text) {}

    Node tree() {
        space();
        if (*at != '(') throw Refusal{"the parameter string does not start with '('"};
        Node node = branch(0);
        space();
        if (*at) throw Refusal{"text after the parameter tree"};
        return node;
    }

  private:
    const char *at;

    void space() {
        while (*at && std::isspace(static_cast<unsigned char>(*at))) ++at;
    }

    std::string word() {
        const char *start = at;
        while (*at && *at != '(' && *at != ')' && *at != '"' && !std::isspace(static_cast<unsigned char>(*at)))
            ++at;
        return std::string(start, at - start);
    }

    std::string quoted() {
        const char *start = ++at;
        while (*at && *at != '"') ++at;
        if (!*at) throw Refusal{"a quoted string is not closed"};
        ++at;
        return std::string(start - 1, at - start + 1);
    }

    // The tree of this model is two levels deep, so a few more levels are allowed and anything
    // deeper is refused before it can exhaust the stack.
    Node branch(int depth) {
        if (depth > 8) throw Refusal{"the parameter tree is nested too deep"};
        ++at;
        space();
        Node node;
        node.name = word();
        if (node.name.empty()) throw Refusal{"a branch of the parameter tree has no name"};
        for (;;) {
            space();
            if (!*at) throw Refusal{"the parentheses of the parameter string are not balanced"};
            if (*at == ')') {
                ++at;
                return node;
            }
            if (*at == '(')
                node.branches.push_back(branch(depth + 1));
            else if (*at == '"')
                node.values.push_back(quoted());
            else
                node.values.push_back(word());
        }
    }
};

// A decimal integer with an optional sign. strtol is avoided because glibc 2.38 headers bind it to
// __isoc23_strtol, which would raise the library's glibc requirement from 2.14 to 2.38.
bool integer(const std::string &text, long &value) {
    size_t first = !text.empty() && (text[0] == '-' || text[0] == '+') ? 1 : 0;
    if (first == text.size() || text.size() - first > 9) return false;
    value = 0;
    for (size_t k = first; k < text.size(); ++k) {
        if (!std::isdigit(static_cast<unsigned char>(text[k]))) return false;
        value = 10 * value + (text[k] - '0');
    }
    if (text[0] == '-') value = -value;
    return true;
}

// tx_setting from the parameter string, 0 where the tree leaves it out
int read_setting(const char *text) {
    if (!text) throw Refusal{"no parameter string"};
    Node tree = Reader(text).tree();
    if (tree.name != root) throw Refusal{"root " + tree.name + " is not " + root};
    if (!tree.values.empty()) throw Refusal{"stray value " + tree.values[0] + " under the root"};

    int setting = 0;
    bool found = false;
    for (const Node &node : tree.branches) {
        if (node.name != "tx_setting") throw Refusal{"unknown parameter " + node.name};
        if (found) throw Refusal{"tx_setting is given twice"};
        found = true;
        if (!node.branches.empty() || node.values.size() != 1)
            throw Refusal{"tx_setting takes one integer value"};
        long value = 0;
        if (!integer(node.values[0], value) || value < 0 || value > highest)
            throw Refusal{"tx_setting " + node.values[0] + " is out of range 0 to " + std::to_string(highest)};
        setting = static_cast<int>(value);
    }
    return setting;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void check_grid(double sample_interval, double bit_time) {
    if (!(std::isfinite(sample_interval) && sample_interval > 0))
        throw Refusal{"sample interval " + number(sample_interval) + " s is not a positive time"};
    if (!(bit_time >= shortest_bit && bit_time <= longest_bit))
        throw Refusal{"bit time " + number(bit_time) + " s is outside " + number(shortest_bit) + " to " +
                      number(longest_bit) + " s"};
    double samples = bit_time / sample_interval;
    if (!(samples >= 1 && samples <= most_samples))
        throw Refusal{"bit time " + number(bit_time) + " s over sample interval " + number(sample_interval) +
                      " s gives " + number(samples) + " samples a UI, outside 1 to " + number(most_samples)};
}

// x(n - lag), linear between samples and 0 before the first and after the last
double delayed(const Instance &instance, const double *x, long size, long n) {
    long late = n - instance.whole;
    double near = late >= 0 && late < size ? x[late] : 0.0;
    double far = late - 1 >= 0 && late - 1 < size ? x[late - 1] : 0.0;
    return (1.0 - instance.fraction) * near + instance.fraction * far;
}

void describe(Instance &instance) {
    char text[256];
    std::snprintf(text, sizeof text,
                  "(sst_tx_ami (corner \"%s\") (tx_setting %d) (tx_main %.6f) (tx_post %.6f) "
                  "(tx_post_delay %.4f) (tx_deemphasis_db %.3f))",
                  corner, instance.row.setting, instance.row.main, instance.row.post, instance.row.delay,
                  20 * std::log10(instance.row.steady / instance.row.transition));
    instance.parameters_out = text;
}

void init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
          const char *parameters_in, Instance &instance) {
    int setting = read_setting(parameters_in);
    check_grid(sample_interval, bit_time);
    if (row_size <= 0) throw Refusal{"row_size " + std::to_string(row_size) + " is not positive"};
    if (aggressors < 0) throw Refusal{"aggressors " + std::to_string(aggressors) + " is negative"};
    if (!impulse_matrix) throw Refusal{"no impulse matrix"};

    instance.row = settings[setting];
    double lag = (1.0 + instance.row.delay) * bit_time / sample_interval;
    instance.whole = static_cast<long>(std::floor(lag));
    instance.fraction = lag - static_cast<double>(instance.whole);
    instance.history.assign(static_cast<size_t>(instance.whole) + 2, 0.0);

    // every row: the victim and the aggressors, which are the same transmitter
    std::vector<double> own(row_size);
    for (long column = 0; column <= aggressors; ++column) {
        double *h = impulse_matrix + column * row_size;
        own.assign(h, h + row_size);
        for (long n = 0; n < row_size; ++n)
            h[n] = instance.row.main * own[n] + instance.row.post * delayed(instance, own.data(), row_size, n);
    }

    describe(instance);
    instance.message = "sst_tx_ami: " + std::string(corner) + " taps, setting " + std::to_string(setting);
}

void get_wave(double *wave, long wave_size, Instance &instance) {
    if (instance.history.empty()) throw Refusal{"AMI_Init did not succeed on this handle"};
    if (wave_size <= 0) throw Refusal{"wave_size " + std::to_string(wave_size) + " is not positive"};
    if (!wave) throw Refusal{"no wave"};

    // Input history ahead of this block, then the block. The room is reserved first, so a wave_size
    // that can't be held is refused before wave + wave_size is formed.
    std::vector<double> &history = instance.history;
    long kept = static_cast<long>(history.size());
    std::vector<double> x;
    x.reserve(history.size() + static_cast<size_t>(wave_size));
    x.assign(history.begin(), history.end());
    x.insert(x.end(), wave, wave + wave_size);
    for (long n = 0; n < wave_size; ++n)
        wave[n] = instance.row.main * x[kept + n] +
                  instance.row.post * delayed(instance, x.data(), kept + wave_size, kept + n);
    history.assign(x.end() - kept, x.end());
}

// Messages that need no allocation, for a handle that could not be made or a message that could not
// be written.
const char no_memory[] = "sst_tx_ami refused: not enough memory for the sizes given";
const char no_handle[] = "sst_tx_ami refused: no memory handle pointer";
const char failed[] = "sst_tx_ami refused: internal error";

}  // namespace

// Every entry point catches everything, because an exception through extern "C" aborts the
// simulator. A refusal returns 0, and its message goes through msg (AMI_Init) or
// AMI_parameters_out (AMI_GetWave, which has no msg).

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg) {
    if (AMI_parameters_out) *AMI_parameters_out = nullptr;
    if (!AMI_memory_handle) {
        if (msg) *msg = const_cast<char *>(no_handle);
        return 0;
    }
    *AMI_memory_handle = nullptr;

    Instance *instance = nullptr;
    try {
        instance = new Instance();
        *AMI_memory_handle = instance;
        try {
            init(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in, *instance);
        } catch (const Refusal &refusal) {
            instance->history.clear();
            instance->message = refused + refusal.text;
            if (msg) *msg = const_cast<char *>(instance->message.c_str());
            return 0;
        }
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(instance->parameters_out.c_str());
        if (msg) *msg = const_cast<char *>(instance->message.c_str());
        return 1;
    } catch (const std::bad_alloc &) {
        if (msg) *msg = const_cast<char *>(no_memory);
    } catch (const std::length_error &) {
        if (msg) *msg = const_cast<char *>(no_memory);
    } catch (...) {
        if (msg) *msg = const_cast<char *>(failed);
    }
    if (instance) instance->history.clear();
    return 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory) {
    auto *instance = static_cast<Instance *>(AMI_memory);
    if (!instance) {
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(no_handle);
        return 0;
    }
    try {
        try {
            get_wave(wave, wave_size, *instance);
        } catch (const Refusal &refusal) {
            instance->message = refused + refusal.text;
            if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(instance->message.c_str());
            return 0;
        }

        // a transmitter recovers no clock
        if (clock_times) clock_times[0] = -1.0;
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(instance->parameters_out.c_str());
        return 1;
    } catch (const std::bad_alloc &) {
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(no_memory);
    } catch (const std::length_error &) {
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(no_memory);
    } catch (...) {
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(failed);
    }
    return 0;
}

long AMI_Close(void *AMI_memory) {
    if (!AMI_memory) return 0;
    try {
        delete static_cast<Instance *>(AMI_memory);
    } catch (...) {
        return 0;
    }
    return 1;
}

}  // extern "C"
