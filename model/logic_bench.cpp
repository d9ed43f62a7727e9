#include "linear.hpp"
#include "start.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr std::uint8_t control_register = 0;
constexpr std::uint8_t modulus_register = 1;
constexpr std::uint8_t band_register = 3;
constexpr std::uint8_t force_register = 4;
constexpr std::uint8_t status_register = 5;
constexpr std::uint8_t bad_write_bit = 0x10;

constexpr int window_cycles = 38;
constexpr int search_windows = 5;
constexpr int lock_timeout = 1024;
constexpr int start_limit = 5000;
constexpr int settled_cycles = 200;
constexpr double margin_counts = 5;
constexpr double gap_time = 1e-6;
constexpr double lock_tolerance = 1e-3;

// bias filter's bypass pulse (up to 3.4 us) and icore settling within 2% after it (up to 1.0 us)
constexpr double bias_settle_time = 4.4e-6;

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string us(double seconds) { return format("%.3f us", seconds * 1e6); }

struct Event {
    double time;
    long edge;
    std::string signal;
    int value;
};

class Bench {
public:
    Bench(const Params& params, double offset)
        : params_(params), loop_(params_, params_.vdd, params_.vdd), logic_(make_logic()),
          period_(1 / params.fref), offset_(offset)
    {
        inputs_.addr = status_register;
    }
    Bench(const Bench&) = delete;
    Bench& operator=(const Bench&) = delete;

    // the loop reads these tables on every segment, so they can be changed during a run
    Params& params() { return params_; }
    const Loop& loop() const { return loop_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const std::vector<Event>& events() const { return events_; }
    const std::vector<std::string>& violations() const { return violations_; }
    const std::vector<double>& fb_rises() const { return fb_rises_; }
    double period() const { return period_; }
    double time() const { return loop_.time(); }
    long edges() const { return edges_; }
    int modulus() const { return (outputs_.mod & 7) + 5; }

    void reset(int cycles)
    {
        inputs_.rst_n = false;
        for (int i = 0; i < cycles; ++i) {
            inputs_.ref_clk = true;
            evaluate();
            inputs_.ref_clk = false;
            evaluate();
        }
        inputs_.rst_n = true;
        evaluate();
    }

    // asynchronous reset while running, released after the given reference cycles
    void reset_while_running(int cycles)
    {
        inputs_.rst_n = false;
        evaluate();
        run(cycles);
        loop_.run_to(time() + 0.3 * period_, [this](const FbEdge& edge) { on_fb(edge); });
        inputs_.rst_n = true;
        evaluate();
    }

    void step()
    {
        ++index_;
        const double rise = offset_ + index_ * period_;
        const double fall = rise - 0.5 * period_;
        const auto fb = [this](const FbEdge& edge) { on_fb(edge); };

        loop_.run_to(fall, fb);
        if (present(fall)) {
            inputs_.ref_clk = false;
            evaluate();
        }

        loop_.run_to(rise, fb);
        if (!present(rise)) {
            first_missing_ = std::min(first_missing_, rise);
            return;
        }
        loop_.ref_rise();
        inputs_.ref_clk = true;
        const bool writing = write_.has_value();
        if (writing) {
            inputs_.we = true;
            inputs_.addr = write_->first;
            inputs_.wdata = write_->second;
            write_.reset();
        }
        ++edges_;
        evaluate();
        if (writing) {
            inputs_.we = false;
            inputs_.addr = status_register;
            evaluate();
        }
    }

    void run(int cycles)
    {
        for (int i = 0; i < cycles; ++i)
            step();
    }

    bool run_until(const std::function<bool()>& done, int limit)
    {
        for (int i = 0; i < limit; ++i) {
            if (done())
                return true;
            step();
        }
        return done();
    }

    void write(std::uint8_t address, std::uint8_t data)
    {
        write_ = std::make_pair(address, data);
        step();
    }

    std::uint8_t read(std::uint8_t address)
    {
        inputs_.addr = address;
        evaluate();
        const std::uint8_t data = outputs_.rdata;
        inputs_.addr = status_register;
        evaluate();
        return data;
    }

    // reference edges from now on are missing for the given time
    void stop_reference(double duration)
    {
        gap_from_ = time();
        gap_to_ = time() + duration;
    }
    // the first rising edge that the gap removed
    double first_missing() const { return first_missing_; }
    double reference_back() const { return gap_to_; }

    // every later reference edge arrives this much later
    void delay_reference(double delay) { offset_ += delay; }

    // the gate's closed report reaches the logic this much after the gate has closed
    void delay_closed(double delay) { closed_delay_ = delay; }

    // first change of a signal to value at or after a time, or never
    const Event* first(const std::string& signal, int value, double after = 0) const
    {
        for (const Event& event : events_)
            if (event.signal == signal && event.value == value && event.time >= after)
                return &event;
        return nullptr;
    }

    int count(const std::string& signal, double after = 0, double before = never) const
    {
        int changes = 0;
        for (const Event& event : events_)
            if (event.signal == signal && event.time >= after && event.time < before)
                ++changes;
        return changes;
    }

    double change_of(const std::string& signal, double after) const
    {
        for (const Event& event : events_)
            if (event.signal == signal && event.time >= after)
                return event.time;
        return never;
    }

    double time_of(const std::string& signal, int value, double after = 0) const
    {
        const Event* event = first(signal, value, after);
        return event ? event->time : never;
    }

    long edge_of(const std::string& signal, int value, double after = 0) const
    {
        const Event* event = first(signal, value, after);
        return event ? event->edge : -1;
    }

    double ready_time() const { return ready_time_; }

    // mean fb frequency over the last reference cycles, against fref
    double fb_ratio(int cycles) const
    {
        if (fb_rises_.size() < std::size_t(cycles) + 1)
            return 0;
        const double span = fb_rises_.back() - fb_rises_[fb_rises_.size() - 1 - std::size_t(cycles)];
        return cycles * period_ / span;
    }

private:
    bool present(double t) const { return !(t >= gap_from_ && t < gap_to_); }

    void on_fb(const FbEdge& edge)
    {
        if (edge.rising)
            fb_rises_.push_back(edge.time);
        evaluate();
    }

    void evaluate()
    {
        if (!loop_.closed())
            closed_since_ = never;
        else if (closed_since_ == never)
            closed_since_ = time();
        const bool closed = loop_.closed() && time() - closed_since_ >= closed_delay_;
        inputs_.slot = loop_.slot();
        inputs_.ready = loop_.ready();
        inputs_.closed = closed;
        inputs_.fb_clk = loop_.fb();
        if (inputs_.ready && ready_time_ == never && inputs_.rst_n)
            ready_time_ = time();

        const LogicOutputs next = logic_->eval(inputs_);
        if (evaluated_) {
            monitor(outputs_, next, closed);
            record(outputs_, next);
        }
        evaluated_ = true;
        outputs_ = next;
        loop_.apply(controls_of(outputs_));
    }

    void violation(const std::string& what)
    {
        violations_.push_back(what + " at " + us(time()));
    }

    // rules that hold at every instant of every case
    void monitor(const LogicOutputs& before, const LogicOutputs& after, bool closed)
    {
        const bool shut = closed && !before.en && !after.en;
        if (after.band != before.band && !shut)
            violation("band changed from " + std::to_string(before.band) + " to " + std::to_string(after.band) +
                      " with the gate open");
        if (after.mod != before.mod && !shut)
            violation("mod changed with the gate open");
        if (after.pre != before.pre && !shut)
            violation("pre changed with the gate open");
        if (after.mid != before.mid && !shut)
            violation("mid changed with the gate open");
        if (!after.hold && before.hold && (closed || !after.en))
            violation("hold fell before the gate reported open");
        if (!after.hold && !after.en)
            violation("hold low with en low");
        if (!after.bias_en && before.bias_en && !(shut && after.freeze))
            violation("bias_en fell before the gate closed and the pump froze");
        if (after.ref_lost && !(after.freeze && after.clr))
            violation("ref_lost without freeze and clr");
        if (after.en && !(after.bias_en && !after.pre && !after.mid && (!after.freeze || after.ref_lost)))
            violation("en high with the bias off, a preset or the pump frozen");
        if (after.en && !before.en && !after.lock)
            violation("en rose without lock");
        if ((after.mod & 7) > 5)
            violation("mod " + std::to_string(after.mod) + " is outside M = 5 to 10");
        if (after.div_rst && !before.div_rst && inputs_.rst_n)
            violation("div_rst rose outside reset");
    }

    void record(const LogicOutputs& before, const LogicOutputs& after)
    {
        const auto change = [&](const char* signal, int from, int to) {
            if (from != to)
                events_.push_back({time(), edges_, signal, to});
        };
        change("band", before.band, after.band);
        change("mod", before.mod, after.mod);
        change("bias_en", before.bias_en, after.bias_en);
        change("pre", before.pre, after.pre);
        change("mid", before.mid, after.mid);
        change("freeze", before.freeze, after.freeze);
        change("clr", before.clr, after.clr);
        change("div_rst", before.div_rst, after.div_rst);
        change("en", before.en, after.en);
        change("hold", before.hold, after.hold);
        change("lock", before.lock, after.lock);
        change("ref_lost", before.ref_lost, after.ref_lost);
        change("cal_fail", before.cal_fail, after.cal_fail);
    }

    Params params_;
    Loop loop_;
    std::unique_ptr<Logic> logic_;
    LogicInputs inputs_;
    LogicOutputs outputs_;
    bool evaluated_ = false;

    double period_;
    double offset_;
    long index_ = 0;
    long edges_ = 0;
    double first_missing_ = never;
    double gap_from_ = never;
    double gap_to_ = never;
    std::optional<std::pair<std::uint8_t, std::uint8_t>> write_;

    double closed_delay_ = 0;
    double closed_since_ = never;

    double ready_time_ = never;
    std::vector<Event> events_;
    std::vector<std::string> violations_;
    std::vector<double> fb_rises_;
};

// one named case, counting its failed checks
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    bool check(bool ok, const std::string& reason)
    {
        if (!ok)
            reasons_.push_back(reason);
        return ok;
    }

    // every rule broken counts once, however often it was broken
    void rules(const Bench& bench)
    {
        for (const std::string& violation : bench.violations()) {
            const std::string rule = violation.substr(0, violation.rfind(" at "));
            if (broken_.insert(rule).second)
                reasons_.push_back(violation);
        }
    }

    void note(const std::string& text) { notes_.push_back(text); }

    int failures() const { return int(reasons_.size()); }

    // a listed miss is a case known to fail; it still runs and prints its reasons, but is counted apart
    void report(bool listed) const
    {
        for (const std::string& text : notes_)
            std::printf("# %s: %s\n", name_.c_str(), text.c_str());
        if (reasons_.empty()) {
            std::printf("case %s pass\n", name_.c_str());
            return;
        }
        std::string more;
        if (reasons_.size() > 1)
            more = " (and " + std::to_string(reasons_.size() - 1) + " more)";
        std::printf("case %s %s: %s%s\n", name_.c_str(), listed ? "MISS" : "FAIL", reasons_.front().c_str(), more.c_str());
        for (std::size_t i = 1; i < reasons_.size(); ++i)
            std::printf("# %s: also %s\n", name_.c_str(), reasons_[i].c_str());
    }

private:
    std::string name_;
    std::vector<std::string> reasons_;
    std::vector<std::string> notes_;
    std::set<std::string> broken_;
};

// parameter files, read once; a missing or broken file fails its cases and the run
class Files {
public:
    explicit Files(std::string folder) : folder_(std::move(folder)) {}

    const Params& get(const std::string& name)
    {
        const std::string path = folder_ + "/" + name;
        auto found = loaded_.find(path);
        if (found == loaded_.end())
            found = loaded_.emplace(path, read_params(path)).first;
        return found->second;
    }

private:
    std::string folder_;
    std::map<std::string, Params> loaded_;
};

// count of fb edges in a search window for a band at the pre-charge level
double window_count(const Params& params, int band, int n)
{
    return 32 * params.ring[std::size_t(band)](params.precharge_fast) / (n * params.fref);
}

// a band's curve scaled by a factor, sampled finely enough that the cubic is unchanged
Curve scaled(const Curve& curve, double factor)
{
    std::vector<double> x;
    std::vector<double> y;
    const int points = 61;
    for (int i = 0; i < points; ++i) {
        const double at = curve.first() + (curve.last() - curve.first()) * i / (points - 1);
        x.push_back(at);
        y.push_back(factor * curve(at));
    }
    return Curve(x, y);
}

Curve blend(const Curve& from, const Curve& to, double share)
{
    std::vector<double> x;
    std::vector<double> y;
    const double low = std::max(from.first(), to.first());
    const double high = std::min(from.last(), to.last());
    const int points = 61;
    for (int i = 0; i < points; ++i) {
        const double at = low + (high - low) * i / (points - 1);
        x.push_back(at);
        y.push_back((1 - share) * from(at) + share * to(at));
    }
    return Curve(x, y);
}

void scale_ring(Params& params, double factor)
{
    for (Curve& curve : params.ring)
        curve = scaled(curve, factor);
}

struct Start {
    bool opened = false;
    double release = never;
    double opened_at = never;
};

// reset, M written once div_rst has fallen, then the run up to en, cal_fail or the limit
Start start_up(Bench& bench, int n, int limit = start_limit)
{
    bench.reset(4);
    bool written = n == 20;
    for (int k = 0; k < limit && !bench.outputs().en && !bench.outputs().cal_fail; ++k) {
        if (!written && !bench.outputs().div_rst) {
            bench.write(modulus_register, std::uint8_t(n / 2));
            written = true;
            continue;
        }
        bench.step();
    }
    Start start;
    start.opened = bench.outputs().en;
    start.release = bench.time_of("pre", 0);
    start.opened_at = bench.time_of("en", 1);
    return start;
}

// the loop after en: lock and en held, fb on N fref, vctl inside the window
void check_settled(Case& c, Bench& bench, const Params& params, const std::string& where)
{
    const double from = bench.time();
    bench.run(settled_cycles);
    c.check(bench.count("en", from) == 0 && bench.outputs().en, where + "en did not stay high after it rose");
    c.check(bench.count("lock", from) == 0 && bench.outputs().lock, where + "lock did not hold after en");
    const double ratio = bench.fb_ratio(32);
    c.check(std::abs(ratio - 1) < lock_tolerance, where + "fb runs " + format("%.5f", ratio) + " of fref in lock");
    const double vctl = bench.loop().vctl();
    c.check(vctl >= params.window_fast && vctl <= params.window_slow,
            where + "vctl " + format("%.3f V", vctl) + " is outside the control window");
}

// the chosen band is the slowest whose count reaches the threshold, within one count
void check_band(Case& c, const Params& params, int band, int n, const std::string& where)
{
    const double threshold = 32 + margin_counts;
    const double own = window_count(params, band, n);
    c.check(own > threshold - 1, where + "band " + std::to_string(band) + " counts " + format("%.2f", own) +
                                     ", under the threshold by more than one count");
    if (band < band_count - 1) {
        const double slower = window_count(params, band + 1, n);
        c.check(slower < threshold, where + "band " + std::to_string(band + 1) + " counts " +
                                        format("%.2f", slower) + " and should have been chosen");
    }
}

// cycles from the start of the search to the release of the pump, for one calibration
int calibration_cycles(const Bench& bench)
{
    return int(std::lround((bench.time_of("pre", 0) - bench.ready_time()) / bench.period()));
}

constexpr int one_calibration = search_windows * window_cycles + 4 + 8;

void cold_starts(Case& c, const Params& params, int n)
{
    const std::vector<double> phases = {0, 0.25, 0.5, 0.75};
    std::vector<int> bands;
    double slowest = 0;
    for (double phase : phases) {
        Bench bench(params, phase / params.fref);
        const std::string where = "phase " + format("%.2f", phase) + ": ";
        const Start start = start_up(bench, n);
        c.rules(bench);
        if (!c.check(start.opened, where + (bench.outputs().cal_fail ? "cal_fail" : "no en") + " after " +
                                       us(bench.time())))
            continue;
        c.check(bench.count("band", start.release) == 0, where + "band changed after the release");
        c.check(bench.modulus() == n / 2, where + "mod is not M = " + std::to_string(n / 2));
        c.check(calibration_cycles(bench) <= one_calibration,
                where + "calibration took " + std::to_string(calibration_cycles(bench)) + " cycles, so it was retried");
        const int chosen = bench.outputs().band;
        check_band(c, params, chosen, n, where);
        if (std::find(bands.begin(), bands.end(), chosen) == bands.end())
            bands.push_back(chosen);
        slowest = std::max(slowest, start.opened_at);
        check_settled(c, bench, params, where);
        c.rules(bench);
    }
    std::string chosen;
    for (int band : bands)
        chosen += (chosen.empty() ? "" : " or ") + std::to_string(band);
    c.note("band " + chosen + ", en at " + us(slowest) + " at the latest of " + std::to_string(phases.size()) +
           " reference phases");
}

// a locked loop at N on the typical curves, for the cases that start in lock
struct Locked {
    std::unique_ptr<Bench> bench;
    int band;
};

Locked locked(Case& c, const Params& params, int n)
{
    Locked result{std::make_unique<Bench>(params, 0), -1};
    const Start start = start_up(*result.bench, n);
    if (!c.check(start.opened, "no lock from the cold start"))
        return result;
    result.band = result.bench->outputs().band;
    result.bench->run(100);
    return result;
}

void calibration_fails(Case& c, const Params& typical)
{
    const int n = 20;
    Params params = typical;
    const double fastest = params.ring[0](params.precharge_fast);
    scale_ring(params, 0.9 * n * params.fref / fastest);

    Bench bench(params, 0);
    start_up(bench, n, 2000);
    c.rules(bench);
    c.check(bench.outputs().cal_fail, "no cal_fail after " + us(bench.time()));
    c.check(bench.count("en") == 0, "en rose");
    c.check(bench.loop().closed(), "the gate is open");
    c.check(bench.outputs().freeze && !bench.outputs().pre && !bench.outputs().mid, "not frozen with the presets off");
    c.check(bench.count("mid") == 0, "a preset was applied to a band that failed");

    // the retry starts again from band 8
    int retries = 0;
    for (const Event& event : bench.events())
        if (event.signal == "band" && event.value == 8 && event.time > bench.ready_time())
            ++retries;
    c.check(retries == 1, std::to_string(retries) + " retries, one expected");
    const double failed = bench.time_of("cal_fail", 1);
    const double cycles = (failed - bench.ready_time()) / bench.period();
    c.check(cycles > 2 * search_windows * window_cycles && cycles < 3 * search_windows * window_cycles,
            "cal_fail came " + format("%.0f", cycles) + " cycles after ready, not after two searches");
    c.check(bench.read(status_register) & 0x08, "cal_fail not in the status register");
}

// a 1 us gap in the reference while the logic is in a given step
void reference_gap(Case& c, const Params& params, const std::string& step, int window)
{
    const int n = 20;
    Bench clean(params, 0);
    const Start reference = start_up(clean, n);
    if (!c.check(reference.opened, "no lock without a gap"))
        return;
    const double search = clean.ready_time();

    // first trial's end, seen as the first band change after the search started
    long trial_end = -1;
    for (const Event& event : clean.events())
        if (event.signal == "band" && event.time > search) {
            trial_end = event.edge;
            break;
        }

    Bench bench(params, 0);
    bench.reset(4);
    long gap_edge = 0;
    if (step == "precharge")
        gap_edge = trial_end - window_cycles - 2;
    else if (step == "window")
        gap_edge = trial_end - window_cycles + window * window_cycles + 14;
    else if (step == "acquire")
        gap_edge = clean.edge_of("pre", 0) + 60;

    bool stopped = false;
    double back = never;
    const bool in_lock = step == "lock";
    for (int k = 0; k < start_limit; ++k) {
        if (!stopped && ((in_lock && bench.outputs().en) || (!in_lock && bench.edges() == gap_edge))) {
            if (in_lock)
                bench.run(100);
            bench.stop_reference(gap_time);
            back = bench.reference_back();
            stopped = true;
        }
        if (stopped && bench.time() > back && bench.outputs().en && bench.time_of("en", 1, back) < never)
            break;
        if (bench.outputs().cal_fail)
            break;
        bench.step();
    }
    c.rules(bench);
    if (!c.check(stopped, "the gap was never placed"))
        return;

    const double missing = bench.first_missing();
    const double flagged = bench.time_of("ref_lost", 1, missing);
    const double periods = (flagged - missing) / bench.period();
    c.note("ref_lost " + format("%.2f", periods) + " periods after the first missing edge");
    c.check(flagged < back, "ref_lost not set while the reference was away");
    if (in_lock)
        c.check(periods <= 2, "ref_lost " + format("%.2f", periods) + " periods after the first missing edge");
    c.check(bench.time_of("ref_lost", 0, flagged) > back, "ref_lost fell while the reference was away");
    const double cleared = bench.time_of("ref_lost", 0, back);
    c.check((cleared - back) / bench.period() < 10, "ref_lost not cleared within 10 periods of the return");
    c.check(bench.count("ref_lost", back + 10 * bench.period()) == 0, "ref_lost set again after the return");
    c.check(!bench.outputs().cal_fail, "cal_fail");
    c.check(bench.outputs().en, "en did not rise again");
    if (in_lock)
        c.check(bench.outputs().band == clean.outputs().band, "band changed across the gap");
    else
        check_band(c, params, bench.outputs().band, n, "");

    if (in_lock) {
        c.check(bench.count("en", missing, back) == 0, "en fell during the gap");
        const double gated = bench.time_of("en", 0, back);
        c.check(gated < cleared + 10 * bench.period(), "the gate was not closed when the reference returned");
        c.check(bench.count("pre", missing) == 0, "recalibrated after the gap");
    } else {
        const long delay = bench.edge_of("pre", 0) - clean.edge_of("pre", 0);
        if (step == "window")
            c.check(delay >= window_cycles && delay < 2 * window_cycles,
                    "release moved by " + std::to_string(delay) + " cycles, one repeated window expected");
        else
            c.check(delay < window_cycles, "release moved by " + std::to_string(delay) + " cycles");
        c.check(bench.count("en", missing, back + 3 * bench.period()) == 0, "en rose around the gap");
    }
    check_settled(c, bench, params, "");
    c.rules(bench);
}

void lock_loss_relock(Case& c, const Params& params)
{
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    const double jumped = bench.time();
    bench.delay_reference(0.3 * bench.period());
    bench.run_until([&] { return bench.time_of("en", 1, jumped) < never; }, 2 * lock_timeout);
    c.rules(bench);
    const double lost = bench.time_of("lock", 0, jumped);
    c.check(lost < jumped + 10 * bench.period(), "lock did not fall after the phase jump");
    c.check(bench.time_of("en", 0, jumped) < lost + 10 * bench.period(), "en did not fall with lock");
    c.check(bench.outputs().en, "en did not rise again");
    c.check(bench.count("pre", jumped) == 0 && bench.outputs().band == run.band, "recalibrated");
    c.check(bench.count("ref_lost", jumped) == 0, "ref_lost set by a phase jump");
    check_settled(c, bench, params, "");
    c.rules(bench);
}

void lock_loss_recalibrates(Case& c, const Params& params)
{
    const int n = 14;
    Locked run = locked(c, params, n);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;

    // the ring slows until its band no longer reaches N fref, even at vctl = 0
    const double factor = 0.95 * n * params.fref / params.ring[std::size_t(run.band)](0);
    Params& live = bench.params();
    scale_ring(live, factor);
    if (!c.check(window_count(live, 0, n) > 32 + margin_counts + 1, "no band is fast enough after the drift"))
        return;
    const double drifted = bench.time();
    bench.run_until([&] { return bench.time_of("en", 1, drifted) < never || bench.outputs().cal_fail; },
                    3 * lock_timeout);
    c.rules(bench);

    const double lost = bench.time_of("lock", 0, drifted);
    c.check(lost < never, "lock never fell");
    c.check(bench.time_of("en", 0, drifted) < lost + 10 * bench.period(), "en did not fall with lock");
    const double recalibrated = bench.time_of("pre", 1, drifted);
    const double waited = (recalibrated - lost) / bench.period();
    c.check(waited >= lock_timeout && waited < lock_timeout + 40,
            "recalibration " + format("%.0f", waited) + " cycles after lock fell, " + std::to_string(lock_timeout) +
                " expected");
    c.check(bench.count("band", drifted, recalibrated) == 0, "band changed before the recalibration");
    c.check(bench.outputs().band < run.band, "band " + std::to_string(bench.outputs().band) +
                                                  " is not faster than " + std::to_string(run.band));
    c.check(!bench.outputs().cal_fail && bench.outputs().en, "no lock after the recalibration");
    check_band(c, live, bench.outputs().band, n, "");
    check_settled(c, bench, live, "");
    c.rules(bench);
}

// a write in lock drops en and sees the gate closed before anything else changes
void check_closed_first(Case& c, const Bench& bench, double written)
{
    const double fell = bench.time_of("en", 0, written);
    c.check(fell < written + 10 * bench.period(), "en did not fall after the write");
    for (const char* signal : {"band", "mod", "pre", "mid", "bias_en"})
        c.check(bench.change_of(signal, written) > fell, std::string(signal) + " changed before en fell");
    c.check(bench.time_of("hold", 1, written) == fell, "hold did not rise with en's fall");
}

void modulus_write(Case& c, const Params& params)
{
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    const double written = bench.time();
    bench.write(modulus_register, 8);
    bench.run_until([&] { return bench.time_of("en", 1, written) < never || bench.outputs().cal_fail; },
                    start_limit);
    c.rules(bench);
    check_closed_first(c, bench, written);
    c.check(bench.count("mod", written) == 1 && bench.modulus() == 8, "mod did not change once to M = 8");
    c.check(bench.read(modulus_register) == 8, "the modulus register does not read 8");
    c.check(bench.count("ref_lost", written) == 0, "ref_lost set by the modulus write");
    c.check(bench.outputs().en, "no lock at N = 16");
    check_band(c, params, bench.outputs().band, 16, "");
    check_settled(c, bench, params, "");
    c.rules(bench);
}

// a gate whose closed report comes late must hold every change back until it arrives
void late_closed(Case& c, const Params& params)
{
    constexpr double delay = 2e-6;
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    bench.delay_closed(delay);
    const double written = bench.time();
    bench.write(modulus_register, 8);
    bench.run_until([&] { return bench.time_of("en", 1, written) < never || bench.outputs().cal_fail; },
                    start_limit);
    c.rules(bench);
    check_closed_first(c, bench, written);
    const double fell = bench.time_of("en", 0, written);
    for (const char* signal : {"band", "mod", "pre", "mid", "freeze"})
        c.check(bench.change_of(signal, fell) > fell + delay,
                std::string(signal) + " changed before the late closed report");
    c.check(bench.outputs().en && bench.modulus() == 8, "no lock at N = 16");
    c.rules(bench);
}

// a second search may leave the first one's band or its neighbour when the count sits within one of the
// threshold, as the model's lock points allow
bool search_may_leave(const Params& params, int n, int band)
{
    for (const LockPoint& point : lock_points(params).points)
        if (point.n == n && point.band == band)
            return true;
    return false;
}

void band_force(Case& c, const Params& params)
{
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    const int forced = run.band > 0 ? run.band - 1 : run.band + 1;
    bench.write(force_register, std::uint8_t(forced));
    c.check(bench.count("en") == 1, "a write of the force value alone took the gate down");
    const double written = bench.time();
    bench.write(control_register, 0x03);
    bench.run_until([&] { return bench.time_of("en", 1, written) < never || bench.outputs().cal_fail; },
                    start_limit);
    c.rules(bench);
    check_closed_first(c, bench, written);
    c.check(bench.outputs().band == forced, "band " + std::to_string(bench.outputs().band) + " is not the forced " +
                                                std::to_string(forced));
    c.check(bench.read(band_register) == forced, "the band register does not read the forced band");
    c.check(bench.count("band", written) == 1, "the forced band was reached through other bands");
    c.check(bench.outputs().en, "no lock on the forced band");
    check_settled(c, bench, params, "");

    // releasing the force searches again
    const double released = bench.time();
    bench.write(control_register, 0x01);
    bench.run_until([&] { return bench.time_of("en", 1, released) < never || bench.outputs().cal_fail; },
                    start_limit);
    check_closed_first(c, bench, released);
    c.check(bench.outputs().en && search_may_leave(params, 20, bench.outputs().band),
            "the search after the force did not lock on a band that the search can leave (band " +
                std::to_string(bench.outputs().band) + ", first " + std::to_string(run.band) + ")");
    c.rules(bench);
}

void bad_modulus(Case& c, const Params& params)
{
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    const double from = bench.time();
    for (std::uint8_t value : {4, 11, 0, 15, 255}) {
        bench.write(modulus_register, value);
        c.check(bench.read(status_register) & bad_write_bit, "M = " + std::to_string(value) + " did not set bad_write");
        c.check(bench.read(modulus_register) == 10, "M = " + std::to_string(value) + " changed the modulus register");
        bench.run(20);
    }
    bench.run(100);
    for (const Event& event : bench.events())
        if (event.time >= from)
            c.check(false, event.signal + " changed after a refused write");
    c.check(bench.outputs().en && bench.outputs().lock, "lost lock after a refused write");

    bench.write(status_register, 0xef);
    c.check(bench.read(status_register) & bad_write_bit, "bad_write cleared by a write with bit 4 low");
    bench.write(status_register, bad_write_bit);
    c.check(!(bench.read(status_register) & bad_write_bit), "bad_write not cleared by writing 1 to bit 4");
    c.rules(bench);
}

void disable_enable(Case& c, const Params& params)
{
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    const double disabled = bench.time();
    bench.write(control_register, 0x00);
    bench.run(100);
    const double en_fell = bench.time_of("en", 0, disabled);
    const double bias_fell = bench.time_of("bias_en", 0, disabled);
    c.check(en_fell < disabled + 10 * bench.period(), "en did not fall");
    c.check(bias_fell < never && bias_fell > en_fell, "bias_en did not fall after en");
    c.check(bench.time_of("freeze", 1, disabled) <= bias_fell, "bias_en fell before freeze");
    c.check(!bench.outputs().bias_en && bench.loop().frequency() == 0, "the ring still runs");
    c.check(!(bench.read(status_register) & 0x40), "busy while off");

    const double enabled = bench.time();
    bench.write(control_register, 0x01);
    bench.run_until([&] { return bench.time_of("en", 1, enabled) < never || bench.outputs().cal_fail; },
                    start_limit);
    c.rules(bench);
    const double bias_rose = bench.time_of("bias_en", 1, enabled);
    const double precharge = bench.time_of("pre", 1, enabled);
    c.check(bias_rose < enabled + 4 * bench.period(), "bias_en did not rise");
    c.check(precharge - bias_rose >= bias_settle_time,
            "pre-charge " + us(precharge - bias_rose) + " after bias_en, under " + us(bias_settle_time));
    c.check(bench.count("band", enabled, precharge) == 0, "band changed before the pre-charge");
    c.check(bench.outputs().en && search_may_leave(params, 20, bench.outputs().band),
            "no lock on a band that the search can leave (band " + std::to_string(bench.outputs().band) + ", first " +
                std::to_string(run.band) + ")");
    check_settled(c, bench, params, "");
    c.rules(bench);
}

void reset_in_lock(Case& c, const Params& params)
{
    Locked run = locked(c, params, 20);
    if (run.band < 0)
        return;
    Bench& bench = *run.bench;
    const double reset = bench.time();
    bench.reset_while_running(4);
    bench.run_until([&] { return bench.time_of("en", 1, reset) < never || bench.outputs().cal_fail; },
                    start_limit);
    c.rules(bench);
    c.check(bench.time_of("en", 0, reset) == reset, "en did not fall at once with reset");
    c.check(bench.time_of("pre", 1, reset) > reset, "pre rose with the gate open");
    // the search runs afresh, and at a count that can tip by one it may leave the neighbouring band
    c.check(bench.outputs().en && search_may_leave(params, 20, bench.outputs().band),
            "no lock on a band that the search can leave (band " + std::to_string(bench.outputs().band) + ", first " +
                std::to_string(run.band) + ")");
    check_settled(c, bench, params, "");
    c.rules(bench);
}

// calibrated on the 1.26 V curves, then the ring's curves move to the 1.14 V ones
void supply_step(Case& c, const Params& high, const Params& low)
{
    constexpr int ramp_steps = 50;
    constexpr int ramp_cycles = 1000;
    for (int n = 10; n <= 20; n += 2) {
        const std::string where = "N = " + std::to_string(n) + ": ";
        Bench bench(high, 0);
        if (!c.check(start_up(bench, n).opened, where + "no lock at 1.26 V"))
            continue;
        bench.run(100);
        const int band = bench.outputs().band;
        const double from = bench.time();
        for (int i = 1; i <= ramp_steps; ++i) {
            for (int b = 0; b < band_count; ++b)
                bench.params().ring[std::size_t(b)] =
                    blend(high.ring[std::size_t(b)], low.ring[std::size_t(b)], double(i) / ramp_steps);
            bench.run(ramp_cycles / ramp_steps);
        }
        bench.run(settled_cycles);
        c.rules(bench);
        c.check(bench.count("lock", from) == 0 && bench.count("en", from) == 0,
                where + "lock lost on band " + std::to_string(band) + " at " + us(bench.time_of("lock", 0, from)));
        const double vctl = bench.loop().vctl();
        c.check(vctl >= low.window_fast && vctl <= low.window_slow,
                where + "vctl " + format("%.3f V", vctl) + " on band " + std::to_string(band) +
                    " is outside the 1.14 V window");
        c.check(std::abs(bench.fb_ratio(32) - 1) < lock_tolerance, where + "fb is off N fref at 1.14 V");
        c.note(where + "band " + std::to_string(band) + ", vctl " + format("%.3f V", vctl) + " at 1.14 V");
    }
}

}

int main(int argc, char** argv)
{
    const std::string folder = argc > 1 ? argv[1] : "tests/cases";
    if (argc > 2) {
        std::fprintf(stderr, "usage: logic_bench [PARAMETER_FOLDER]\n");
        return 2;
    }
    Files files(folder);
    int failures = 0;
    int listed_failures = 0;
    bool unusable = false;

    // cases known to fail, one a line with its reason; a listed case that passes is a failure, so the list
    // cannot go stale
    std::map<std::string, std::string> misses;
    {
        const std::string path = folder + "/logic_misses.txt";
        std::ifstream in(path);
        if (!in) {
            std::fprintf(stderr, "logic_bench: %s: cannot open\n", path.c_str());
            return 2;
        }
        for (std::string line; std::getline(in, line);) {
            const std::string content = line.substr(0, line.find('#'));
            std::istringstream words(content);
            std::string name;
            if (!(words >> name))
                continue;
            std::string reason;
            std::getline(words, reason);
            if (reason.find_first_not_of(' ') == std::string::npos) {
                std::fprintf(stderr, "logic_bench: %s: the miss %s has no reason\n", path.c_str(), name.c_str());
                return 2;
            }
            misses[name] = reason;
        }
    }
    std::set<std::string> seen;

    const auto run = [&](const std::string& name, const std::function<void(Case&)>& body) {
        Case c(name);
        try {
            body(c);
        } catch (const InputError& error) {
            unusable = true;
            c.check(false, error.what());
        } catch (const std::exception& error) {
            c.check(false, std::string("stopped: ") + error.what());
        }
        const bool listed = misses.count(name) > 0;
        seen.insert(name);
        c.report(listed);
        if (!listed)
            failures += c.failures();
        else if (c.failures() > 0)
            listed_failures += c.failures();
        else {
            std::printf("case %s FAIL: listed as a miss but passes, so its row in logic_misses.txt must go\n", name.c_str());
            ++failures;
        }
    };

    for (const char* corner : {"typ", "slow", "fast"})
        for (int n = 10; n <= 20; n += 2)
            run(std::string("cold_") + corner + "_n" + std::to_string(n),
                [&](Case& c) { cold_starts(c, files.get(std::string("model_") + corner + ".txt"), n); });

    const auto typical = [&]() -> const Params& { return files.get("model_typ.txt"); };
    run("calibration_fails", [&](Case& c) { calibration_fails(c, typical()); });
    run("gap_precharge", [&](Case& c) { reference_gap(c, typical(), "precharge", 0); });
    for (int window = 0; window < search_windows; ++window)
        run("gap_window" + std::to_string(window),
            [&](Case& c) { reference_gap(c, typical(), "window", window); });
    run("gap_acquire", [&](Case& c) { reference_gap(c, typical(), "acquire", 0); });
    run("gap_lock", [&](Case& c) { reference_gap(c, typical(), "lock", 0); });
    run("lock_loss_relock", [&](Case& c) { lock_loss_relock(c, typical()); });
    run("lock_loss_recalibrate", [&](Case& c) { lock_loss_recalibrates(c, typical()); });
    run("modulus_write", [&](Case& c) { modulus_write(c, typical()); });
    run("late_closed", [&](Case& c) { late_closed(c, typical()); });
    run("band_force", [&](Case& c) { band_force(c, typical()); });
    run("bad_modulus", [&](Case& c) { bad_modulus(c, typical()); });
    run("disable_enable", [&](Case& c) { disable_enable(c, typical()); });
    run("reset_in_lock", [&](Case& c) { reset_in_lock(c, typical()); });
    run("supply_step", [&](Case& c) {
        const Params& high = files.get("model_supply_high.txt");
        supply_step(c, high, files.get("model_supply_low.txt"));
    });

    for (const auto& [name, reason] : misses)
        if (!seen.count(name)) {
            std::printf("case %s FAIL: listed as a miss, but the bench has no such case\n", name.c_str());
            ++failures;
        }
    std::printf("listed_misses = %d\n", listed_failures);
    std::printf("failures = %d\n", failures);
    if (unusable)
        std::fprintf(stderr, "logic_bench: a parameter file in %s is missing or unusable\n", folder.c_str());
    return unusable ? 2 : 0;
}
