# sa13rings cell generator for complex cells (adders, XOR/XNOR, half adder).
#
# A cell is described as data: two device rows (N on the VSS side, P on the
# VDD side) written as strings of diffusion columns and gates, e.g.
#   "n": "VSS |B| n1 |A| CON || X |CI| SN"
#   "p": "VDD |B| CON |A| VDD || XN |CI| SN"
# Diffusion columns (net names, "-" = no diffusion) sit on a fixed pitch of
# one contacted gate (0.51 um); between two columns there is a gate "|net|",
# no gate "||" (the row's diffusion is continuous if both columns carry the
# same net, else broken), so both strings have the same number of columns.
# A gate present in both rows must carry the same net (one poly line);
# a gate in the N row only gets its poly contact on the lower gap track, one
# in the P row only on the upper track.
#
# Wiring is on a grid: x = the diffusion columns, y = six horizontal tracks
#   0.44 0.85 (over the N row) 1.26 1.68 (the two gap tracks) 2.09 2.50 (P row)
# Metal1: the contact bar of each diffusion column (covers the two tracks of
# its row), a spot on each gap track per column, vertical links between bar,
# spots and bar in the same column, horizontal wires on the gap tracks.
# Metal2: every grid point, horizontal and vertical steps; Via1 between a
# Metal1 node and the Metal2 node above it. A poly contact sits half-way
# between two columns and takes both Metal1 spots of its track.
# Every pair of neighbouring grid points of different nets is at least at
# the kit spacing (checked against the full kit deck, not assumed).
# Nets are routed one after the other (Dijkstra tree growth) with rip-up and
# reordering when one fails.
require 'json'

module SA13
  module Gen
    # Rule values (nm) the generator draws with: the template's (R, kernel) where it has them, else
    # the kit's rule table (SA13.rule). Everything below follows from them and the template.
    VIA = SA13.rule('V1.a')
    V1_END = SA13.rule('V1.c1')  # Metal1 end cap around Via1 (along a bar, spot or pad)
    V1_ENC = SA13.rule('V1.c')   # Metal1 around Via1 on the other sides
    M2W = SA13.rule('M2.a')      # Metal2 wire width
    R2B = SA13.rule('M2.b')
    M2_END = 50                  # M2.c1: Metal2 end cap around Via1 (in the layout rules, not in the kit's table)
    M1B = R['metal1_space']      # M1.b
    PITCH = CPITCH               # diffusion column pitch (one contacted gate)
    M2_OFF = SA13.nm(SA13::T['tracks']['metal2']['offset']) # block Metal2 tracks (template, make_tracks.tcl)
    M2_PITCH = SA13.nm(SA13::T['tracks']['metal2']['pitch'])
    M2_OVH = 105             # the router's Metal2 along its track from the via centre (Via2_XX,
                             # the default via flow/route.tcl sets; Via1_XX has 0.100)
    # Metal1/Metal2 track heights: the template's two gap tracks, the inner track of each row
    # 0.415 beyond them so that a block-router via stack on a gap-track pin pad (Via1_XX +
    # Via2_XX: Metal2 M2_OVH above and below its centre) keeps M2.b to the internal Metal2 on
    # the track beside it, and the outer track M2.a + M2.b (0.41) further.
    INNER_STEP = M2_OVH + R2B + M2W / 2
    OUTER_STEP = M2W + R2B
    TRACKS = [LT - INNER_STEP - OUTER_STEP, LT - INNER_STEP, LT, UT, UT + INNER_STEP, UT + INNER_STEP + OUTER_STEP]
    LOWER = 2
    UPPER = 3
    BARW = VIA + 2 * V1_END  # Metal1 bar / spot width
    SPOT_H = GAPW            # Metal1 gap wire height (template)
    FREE_H = 220             # Metal1 spot over a device row without a contact bar (a choice, > V1.a + 2 V1.c)
    M2PAD = VIA + 2 * M2_END # Metal2 around a via, along x
    # Contact limits (edges) and Metal1 bars of the rows: on the rail side the template's Activ
    # enclosure toward the rails and the Metal1 end cap over the contacts (the bar then ends M1.b
    # from the rail); the inner ends (0.90 / 0.96, 2.04 / 1.98) are the generator's choice.
    N_CONT = [NBOT + R['activ_enc_cont_rail'], 900]
    P_CONT = [2040, PTOP - R['activ_enc_cont_rail']]
    NBAR = [N_CONT[0] - R['metal1_endcap'], 960]   # Metal1 bar over the N row
    PBAR = [1980, P_CONT[1] + R['metal1_endcap']]  # Metal1 bar over the P row
    # Each signal pin also gets a Metal2 landing on a block track: Via1 on the pin's Metal1
    # pad and a horizontal Metal2 stub of M2.d (0.144 um2). Without it the block router
    # meets M2.d with a 0.2 x 0.57 patch along its vertical track, through the internal
    # Metal2 above or below the pad (seen in its DEF); the stub costs one internal track.
    STUB = 760               # Metal2 landing length (x 0.20 = 0.152 um2; a choice above M2.d)
    EDGE_M2 = R2B / 2        # Metal2 this far from a side edge abuts any cell
    # "bars": "short" (cells/cells.json params): the contact bars cover only the
    # outer track of their row (one contact in the N row, the top ones in the
    # P row), so tracks 1 and 4 become horizontal Metal1 routing tracks of
    # minimum width (0.16: M1.b 0.18 to the short bar, 0.21 to the gap
    # tracks). They hold no Via1 (a via needs 0.21 of Metal1 across). A 0.21
    # track 4 with vias passes the kit DRC and LVS, but Magic's extraction
    # then merged a net on it with the P diffusion below (seen in
    # sa13_fa_8t), so it is not used.
    SHORT_N_CONT = [N_CONT[0], 570]  # one contact (0.57 a choice)
    SHORT_P_CONT = [2400, P_CONT[1]] # the top ones (2.40 a choice)
    SHORT_NBAR = [NBAR[0], SHORT_N_CONT[1] + R['metal1_endcap']] # with SHORT_NBAR_W wide: 0.093 um2 (M1.d 0.09)
    SHORT_NBAR_W = 320
    SHORT_PBAR = [SHORT_P_CONT[0] - R['metal1_endcap'], PBAR[1]]
    THIN_H = { 1 => R['metal1_width'], 4 => R['metal1_width'] }
    # inner tracks: M1.b to the short bar
    THIN_Y = { 1 => SHORT_NBAR[1] + M1B + THIN_H[1] / 2, 4 => SHORT_PBAR[0] - M1B - THIN_H[4] / 2 }
    INNER = [1, 4]
    # Magic's extraction grows every Via1 cut by 0.11 to merge arrays: two cuts this close
    # (or closer) become one contact
    MAGIC_V1_MERGE = 220
    LINK_INTO_BAR = 50       # a vertical Metal1 link starts this far inside a contact bar (a choice)

    class Device
      attr_reader :cols, :gates
      # cols: [[n_net, p_net]], gates: [[n_gate, p_gate]] (nil = none)
      def initialize(name, p)
        @name = name
        ncols, ngates = parse(p['n'])
        pcols, pgates = parse(p['p'])
        raise CellError, "#{name}: N and P rows have #{ncols.size} and #{pcols.size} columns" if ncols.size != pcols.size
        @cols = ncols.zip(pcols)
        @gates = ngates.zip(pgates)
        @gates.each_with_index do |(gn, gp), k|
          if gn && gp && gn != gp
            raise CellError, "#{name}: gate #{k} is #{gn} in N and #{gp} in P (split gates are not supported)"
          end
          [[gn, 0], [gp, 1]].each do |g, r|
            next unless g
            a, b = @cols[k][r], @cols[k + 1][r]
            raise CellError, "#{name}: gate #{k} (#{g}) has no diffusion on both sides" if a.nil? || b.nil?
          end
        end
      end

      def parse(s)
        cols = []
        gates = []
        pending = :none
        s.split.each do |tok|
          if tok.start_with?('|')
            raise CellError, "#{@name}: gate before the first column" if cols.empty?
            raise CellError, "#{@name}: two gates in a row at '#{tok}'" unless pending == :none
            g = tok.delete('|')
            pending = (g.empty? || g == '-') ? nil : g
          else
            gates << (pending == :none ? nil : pending) unless cols.empty?
            cols << (tok == '-' ? nil : tok)
            pending = :none
          end
        end
        [cols, gates]
      end
    end

    def self.x_of(j)
      ACT_SIDE + AEXT + j * PITCH
    end

    # Poly contact track of every gate: N-only lower (else upper), P-only upper (else lower), shared
    # gates chosen so that neighbouring gates on one track share a net.
    # "far_pads" (cells/cells.json params): a one-row gate whose other row has no
    # diffusion on either side may take its poly contact on that row's outer track
    # instead (an N-only gate on track 5, a P-only gate on track 0): the poly runs
    # across the gap and the empty row, and the gap tracks stay free for routing.
    # Fixed choices: "tracks": {"k": "lower" | "upper" | "top" | "bottom"}.
    FAR = { 'lower' => LOWER, 'upper' => UPPER, 'top' => 5, 'bottom' => 0 }.freeze

    def self.assign_tracks(name, gates, fixed, cols = nil, far = false)
      n = gates.size
      net = gates.map { |gn, gp| gn || gp }
      far_ok = lambda do |k|
        gn, gp = gates[k]
        next nil unless cols && (gn.nil? ^ gp.nil?)
        r = gn ? 1 : 0
        next nil if cols[k][r] || cols[k + 1][r]
        gn ? 5 : 0
      end
      allowed = gates.each_with_index.map do |(gn, gp), k|
        next [] unless gn || gp
        if fixed && fixed[k.to_s]
          t = FAR[fixed[k.to_s]]
          raise CellError, "#{name}: gate #{k}: track '#{fixed[k.to_s]}'" unless t
          raise CellError, "#{name}: gate #{k} cannot take a far pad" if [0, 5].include?(t) && far_ok.call(k) != t
          next [t]
        end
        next [far_ok.call(k), *(gn ? [LOWER, UPPER] : [UPPER, LOWER])] if far && far_ok.call(k)
        # a one-row gate prefers the gap track next to its row, but its poly may
        # run on to the far one (still clear of the other row's Activ, checked below)
        gn && gp ? [LOWER, UPPER] : (gn ? [LOWER, UPPER] : [UPPER, LOWER])
      end
      out = Array.new(n)
      solve = lambda do |k|
        return true if k == n
        return solve.call(k + 1) if allowed[k].empty?
        allowed[k].each do |t|
          prev = k.positive? ? out[k - 1] : nil
          next if prev == t && net[k - 1] != net[k]
          out[k] = t
          return true if solve.call(k + 1)
        end
        out[k] = nil
        false
      end
      raise CellError, "#{name}: no conflict-free poly contact tracks" unless solve.call(0)
      out
    end

    # ---------------------------------------------------------------- router
    # Binary min-heap of [cost, node]; ties leave in insertion order, so the
    # routes do not depend on the sort implementation.
    class MinHeap
      def initialize
        @a = []
        @seq = 0
      end

      def empty?
        @a.empty?
      end

      def push(cost, item)
        @a << [cost, @seq += 1, item]
        i = @a.size - 1
        while i.positive?
          up = (i - 1) / 2
          break unless less(@a[i], @a[up])
          @a[up], @a[i] = @a[i], @a[up]
          i = up
        end
      end

      def pop
        top = @a[0]
        last = @a.pop
        unless @a.empty?
          @a[0] = last
          i = 0
          loop do
            l = 2 * i + 1
            r = l + 1
            m = i
            m = l if l < @a.size && less(@a[l], @a[m])
            m = r if r < @a.size && less(@a[r], @a[m])
            break if m == i
            @a[m], @a[i] = @a[i], @a[m]
            i = m
          end
        end
        [top[0], top[2]]
      end

      private

      def less(x, y)
        x[0] < y[0] || (x[0] == y[0] && x[1] < y[1])
      end
    end

    class Router
      attr_reader :owner, :edges_used
      attr_writer :rounds, :pres

      # via_ok: [j, t] of thin inner tracks that may take a Via1; m1_run: [j, t] of outer
      # tracks (0, 5) where horizontal Metal1 may run (both: no diffusion below)
      def initialize(ncol, short = false, via_ok: {}, m1_run: {})
        @ncol = ncol
        @short = short
        @via_ok = via_ok
        @m1_run = m1_run
        @owner = {}          # node => net
        @edges_used = {}     # net => [[a, b]]
        @exists = {}
        @blocked_edges = {}
      end

      # Metal2 steps that would pass through a pin's access keep-out
      def block_edges=(h)
        @blocked_edges = h || {}
      end

      # node = [layer, j, t]; layer :m1 or :m2. The step costs in neighbours are router
      # weights (Metal2 along x 10, along y 14, via 12, Metal1 along x 22, along y 16), not geometry.
      def add_node(n, net = nil)
        @exists[n] = true
        @owner[n] = net if net
      end

      def exists?(n)
        @exists[n]
      end

      def neighbours(n)
        l, j, t = n
        out = []
        thin = @short && INNER.include?(t)
        no_via = thin && !@via_ok[[j, t]]
        if l == :m2
          [[j - 1, t, 10], [j + 1, t, 10]].each { |jj, tt, c| out << [[:m2, jj, tt], c] if jj >= 0 && jj < @ncol }
          [[j, t - 1, 14], [j, t + 1, 14]].each { |jj, tt, c| out << [[:m2, jj, tt], c] if tt >= 0 && tt < TRACKS.size }
          out << [[:m1, j, t], 12] if exists?([:m1, j, t]) && !no_via
        else
          out << [[:m2, j, t], 12] unless no_via
          if [LOWER, UPPER].include?(t) || thin
            [j - 1, j + 1].each { |jj| out << [[:m1, jj, t], 22] if jj >= 0 && jj < @ncol }
          elsif @m1_run[[j, t]]
            [j - 1, j + 1].each { |jj| out << [[:m1, jj, t], 22] if @m1_run[[jj, t]] }
          end
          # vertical Metal1 in one column: bar <-> lower <-> upper <-> bar
          { 0 => [1], 1 => [0, 2], 2 => [1, 3], 3 => [2, 4], 4 => [3, 5], 5 => [4] }[t].each do |tt|
            inside_bar = !@short && ((t <= 1 && tt <= 1) || (t >= 4 && tt >= 4))
            out << [[:m1, j, tt], inside_bar ? 0 : 16]
          end
        end
        out.select { |m, _| exists?(m) && !@blocked_edges[[n, m].sort] }
      end

      # Negotiated congestion (PathFinder): every net is routed as a tree
      # grown from its first terminal; grid points shared by several nets get
      # more expensive each round until no point is shared. Points owned by
      # a device (contact bars, poly contacts) are hard blockages.
      def reset(owner)
        @owner = owner.dup
        @edges_used = {}
      end

      # rounds and the growth of the present-congestion factor per round: the
      # environment (GEN_ROUNDS, GEN_PRES) over the cell's params ("rounds",
      # "pres" in cells/cells.json) over the defaults 60 and 1.6
      def route_all(terms, rounds = (ENV["GEN_ROUNDS"] || @rounds || 60).to_i)
        fixed = @owner.dup
        hist = Hash.new(0)
        paths = {}
        users = Hash.new { |h, k| h[k] = [] }
        pres = 1.0
        order = terms.keys
        rounds.times do |round|
          order.each do |net|
            (paths[net] || []).each { |_, b| users[b].delete(net) }
            (paths[net] || []).each { |a, _| users[a].delete(net) }
            edges = tree(net, terms[net], fixed, users, hist, pres)
            return [nil, 1_000_000] unless edges
            paths[net] = edges
            edges.each { |a, b| users[a] << net unless users[a].include?(net); users[b] << net unless users[b].include?(net) }
          end
          over = users.select { |_, v| v.size > 1 }
          if over.empty?
            @edges_used = paths
            paths.each { |net, es| es.each { |a, b| @owner[a] = net; @owner[b] = net } }
            return [round, 0]
          end
          @last_over = over.size
          @last_over_detail = over.map { |n, v| "#{n.inspect}:#{v.join('/')}" }.join(' ')
          over.each_key { |n| hist[n] += 8 }
          pres *= (ENV["GEN_PRES"] || @pres || 1.6).to_f
        end
        $stderr.puts "  shared: #{@last_over_detail}" if ENV['GEN_DEBUG']
        if ENV['GEN_DRAW_FAILED'] # debugging aid: keep the last round's wiring to draw it
          @edges_used = paths
          paths.each { |net, es| es.each { |a, b| @owner[a] = net; @owner[b] = net } }
        end
        [nil, @last_over]
      end

      # Two Via1 of different nets in one column on neighbouring tracks are
      # 0.22 apart: legal (V1.b), but Magic's extraction grows every cut by
      # 0.11 to merge via arrays and so shorts them. A via at (j, t) therefore
      # claims the pseudo-nodes [:vk, j, t] and [:vk, j, t + 1], which the
      # via of another net at (j, t +- 1) shares: negotiated like a grid point.
      # "via_pairs": "spacing" (params): only the track pairs whose vias would be at most
      # 0.22 apart (0/1 and 4/5, 0.41 apart) are claimed; 1/2, 2/3 and 3/4 (0.415-0.42
      # apart, vias 0.225-0.23 apart) stay clear of Magic's 0.11 growth.
      attr_writer :via_spacing_only

      def via_keys(n, m)
        return [] if n[0] == m[0] || n[0] == :vk
        _, j, t = n
        return [[:vk, j, t], [:vk, j, t + 1]] unless @via_spacing_only
        out = []
        out << [:vk, j, t] if t.positive? && TRACKS[t] - TRACKS[t - 1] - VIA <= MAGIC_V1_MERGE
        out << [:vk, j, t + 1] if t + 1 < TRACKS.size && TRACKS[t + 1] - TRACKS[t] - VIA <= MAGIC_V1_MERGE
        out
      end

      def tree(net, terms, fixed, users, hist, pres)
        tr = {}
        terms[0].each { |n| tr[n] = true }
        used = []
        rest = terms[1..].map(&:dup)
        until rest.empty?
          goal = {}
          rest.each_with_index { |t, i| t.each { |n| goal[n] = i } }
          dist = {}
          prev = {}
          heap = MinHeap.new
          tr.each_key { |n| dist[n] = 0; heap.push(0, n) }
          found = nil
          until heap.empty?
            d, n = heap.pop
            next if d > dist[n]
            if goal.key?(n) && !tr.key?(n)
              found = n
              break
            end
            neighbours(n).each do |m, c|
              o = fixed[m]
              next if o && o != net
              others = users[m].count { |u| u != net }
              vk = via_keys(n, m)
              others += vk.sum { |k| users[k].count { |u| u != net } }
              nd = d + c + hist[m] + vk.sum { |k| hist[k] } + (others * 30 * pres)
              if dist[m].nil? || nd < dist[m]
                dist[m] = nd
                prev[m] = n
                heap.push(nd, m)
              end
            end
          end
          return nil unless found
          i = goal[found]
          n = found
          while prev.key?(n) && !tr.key?(n)
            used << [prev[n], n]
            vk = via_keys(prev[n], n)
            used << (vk.size == 1 ? [vk[0], vk[0]] : vk) unless vk.empty?
            tr[n] = true
            n = prev[n]
          end
          rest[i].each { |m| tr[m] = true }
          rest.delete_at(i)
        end
        used
      end
    end

    # ------------------------------------------------------------- drawing
    # Search aid (not used when drawing): insert empty routing columns at
    # diffusion breaks until the router succeeds; prints the new rows.
    #   GEN_SEARCH=1 klayout -zz -r layout/build_cells.rb -rd cells=X -rd out=/tmp/x.gds
    def self.search(c, p, max_insert = 5)
      cur = p.dup
      max_insert.times do
        over = draw(c, cur, dry: true)
        return cur if over.zero?
        best = nil
        dev = Device.new(c.name, cur)
        n = dev.cols.size
        (0..n).each do |k|
          next if k.positive? && k < n && (dev.gates[k - 1][0] || dev.gates[k - 1][1])
          q = cur.merge('n' => insert_col(dev, k, 0), 'p' => insert_col(dev, k, 1))
          o = draw(c, q, dry: true)
          $stderr.puts "  insert at #{k}: #{o}"
          best = [o, q] if best.nil? || o < best[0]
          break if o.zero?
        end
        cur = best[1]
        $stderr.puts "n: #{cur['n']}\np: #{cur['p']}"
      end
      cur
    end

    def self.insert_col(dev, k, r)
      cols = dev.cols.map { |x| x[r] }
      gates = dev.gates.map { |x| x[r] }
      cols.insert(k, nil)
      gates.insert([k - 1, 0].max, nil) if k.positive? && k < cols.size - 1
      gates.insert(0, nil) if k.zero?
      out = (cols[0] || '-').dup
      gates.each_with_index { |g, i| out << " |#{g || '-'}| " << (cols[i + 1] || '-') }
      out.gsub(' |-| ', ' || ')
    end

    # stands in for the cell during a search: draws nothing
    class NullCell
      attr_reader :name
      def initialize(name); @name = name; end
      def box(*); end
      def contacts(*); [0, 0]; end
      def poly_contact(*); end
      def check_fits(*); end
      def frame(*); end
      def pin(*); end
      def pin_extent(*); end
    end

    def self.draw(c, p, dry: false)
      if ENV['GEN_SEARCH'] && !dry
        p = search(c, p)
      end
      c = NullCell.new(c.name) if dry
      c.frame
      dev = Device.new(c.name, p)
      cols = dev.cols
      gates = dev.gates
      ncol = cols.size
      xl = x_of(ncol - 1)
      c.check_fits(xl + AEXT)
      tracks = assign_tracks(c.name, gates, p['tracks'], cols, p['far_pads'])
      short = p['bars'] == 'short'
      raise CellError, "#{c.name}: bars must be 'short' or absent" unless p['bars'].nil? || short
      ncont, pcont = short ? [SHORT_N_CONT, SHORT_P_CONT] : [N_CONT, P_CONT]
      nbar, pbar = short ? [SHORT_NBAR, SHORT_PBAR] : [NBAR, PBAR]
      wn_of = ->(k) { (p['wn_gate'] && p['wn_gate'][k.to_s]) || p['wn'] }
      wp_of = ->(k) { (p['wp_gate'] && p['wp_gate'][k.to_s]) || p['wp'] }

      # diffusion islands per row
      [0, 1].each do |r|
        j = 0
        while j < ncol
          if cols[j][r].nil?
            j += 1
            next
          end
          s = j
          w = []
          while j + 1 < ncol && cols[j + 1][r] &&
                (gates[j][r] || cols[j + 1][r] == cols[j][r])
            w << (r.zero? ? wn_of.call(j) : wp_of.call(j)) if gates[j][r]
            j += 1
          end
          w = [r.zero? ? p['wn'] : p['wp']] if w.empty?
          wd = SA13.nm(w.max)
          if r.zero?
            raise CellError, "#{c.name}: Wn #{w.max} over the gap-track limit" if NBOT + wd > LT - R['cont'] / 2 - R['cont_poly_to_activ']
            c.box(:activ, x_of(s) - AEXT, NBOT, x_of(j) + AEXT, NBOT + wd)
          else
            raise CellError, "#{c.name}: Wp #{w.max} over the gap-track limit" if PTOP - wd < UT + R['cont'] / 2 + R['cont_poly_to_activ']
            c.box(:activ, x_of(s) - AEXT, PTOP - wd, x_of(j) + AEXT, PTOP)
          end
          (s..j).each do |k|
            lo, hi = r.zero? ? [ncont[0], [ncont[1], NBOT + wd - R['activ_enc_cont']].min] :
                               [[pcont[0], PTOP - wd + R['activ_enc_cont']].max, pcont[1]]
            c.contacts(x_of(k), lo, hi)
          end
          j += 1
        end
      end

      # gates: poly lines and poly contacts
      pe = R['cont'] / 2 + R['gatpoly_enc_cont']
      gates.each_with_index do |(gn, gp), k|
        next unless gn || gp
        g = x_of(k) + PITCH / 2
        y = TRACKS[tracks[k]]
        bot = gn ? NBOT - R['gate_endcap'] : y - pe
        top = gp ? PTOP + R['gate_endcap'] : y + pe
        c.box(:gatpoly, g - L / 2, bot, g + L / 2, top)
        c.poly_contact(g, y)
      end

      # router nodes
      # columns of each row without diffusion (no contact bar, nothing for Magic to merge with)
      bare = ->(r) { (0...ncol).reject { |j| cols[j][r] } }
      # "inner_vias" (params): a thin inner track may take a Via1 (drawn with a 0.21 Metal1
      # patch) where its row has no diffusion
      via_ok = {}
      if short && p['inner_vias']
        bare.call(0).each { |j| via_ok[[j, 1]] = true }
        bare.call(1).each { |j| via_ok[[j, 4]] = true }
      end
      # "outer_m1" (params): horizontal Metal1 on the outer track of a row (0 or 5) between two
      # columns where that row has no diffusion
      m1_run = {}
      if p['outer_m1']
        bare.call(0).each { |j| m1_run[[j, 0]] = true }
        bare.call(1).each { |j| m1_run[[j, 5]] = true }
      end
      rt = Router.new(ncol, short, via_ok: via_ok, m1_run: m1_run)
      rt.via_spacing_only = p['via_pairs'] == 'spacing'
      rt.rounds = p['rounds']
      rt.pres = p['pres']
      ncol.times do |j|
        nn, pn = cols[j]
        # a row without a contact bar in this column lends its Metal1 to routing;
        # with short bars the inner tracks are free for routing in every column
        rt.add_node([:m1, j, 0], nn)
        rt.add_node([:m1, j, 1], short ? nil : nn)
        rt.add_node([:m1, j, 4], short ? nil : pn)
        rt.add_node([:m1, j, 5], pn)
        rt.add_node([:m1, j, LOWER])
        rt.add_node([:m1, j, UPPER])
        TRACKS.size.times { |t| rt.add_node([:m2, j, t]) }
      end
      terms = Hash.new { |h, k| h[k] = [] }
      ncol.times do |j|
        nn, pn = cols[j]
        terms[nn] << (short ? [[:m1, j, 0]] : [[:m1, j, 0], [:m1, j, 1]]) if nn
        terms[pn] << (short ? [[:m1, j, 5]] : [[:m1, j, 4], [:m1, j, 5]]) if pn
      end
      # "merge_diff" (params): two neighbouring columns of one net joined by diffusion
      # without a gate ("X || X") are one terminal; the router need not wire them
      if p['merge_diff']
        [[0, 0], [1, 5]].each do |r, t|
          (ncol - 1).times do |j|
            net = cols[j][r]
            next unless net && cols[j + 1][r] == net && gates[j][r].nil?
            next if %w[VSS VDD].include?(net)
            a = terms[net].find { |tt| tt.include?([:m1, j, t]) }
            b = terms[net].find { |tt| tt.include?([:m1, j + 1, t]) }
            next if a.equal?(b)
            terms[net].delete_if { |tt| tt.equal?(b) }
            a.concat(b)
          end
        end
      end
      pads = []
      gates.each_with_index do |(gn, gp), k|
        net = gn || gp
        next unless net
        t = tracks[k]
        [k, k + 1].each do |j|
          o = rt.owner[[:m1, j, t]]
          raise CellError, "#{c.name}: poly contacts of #{o} and #{net} collide" if o && o != net
          rt.add_node([:m1, j, t], net)
        end
        terms[net] << [[:m1, k, t], [:m1, k + 1, t]]
        pads << [net, k, t]
      end
      rails = %w[VSS VDD]
      nets = terms.keys.reject { |n| rails.include?(n) }.select { |n| terms[n].size > 1 }
      # rail columns: check rows
      ncol.times do |j|
        raise CellError, "#{c.name}: VDD in the N row" if cols[j][0] == 'VDD'
        raise CellError, "#{c.name}: VSS in the P row" if cols[j][1] == 'VSS'
      end
      # pin access for the block router (OpenROAD): every signal pin is a
      # Metal1 pad on a gap track, and a Metal2 routing track of the block
      # (vertical, x = M2_OFF + M2_PITCH * k in cell coordinates, the same
      # after a mirror since cells are whole sites wide) crosses it where
      # the cell has no Metal2 within the access keep-out: M2.b + half the
      # router's Metal2 around its Via1 across the track, and the pad's
      # height plus M2.b + the via's Metal2 overhang along it; the pin's Metal2
      # landing (STUB) lies on the pad's track across that window. A gate net's
      # pad is its poly contact pad; any other pin net gets a pad of its own
      # (two neighbouring gap-track spots that no poly contact takes).
      # The internal router is kept out of that window (nodes and steps).
      pad_box = ->(k, t) { [x_of(k) - BARW / 2, TRACKS[t] - SPOT_H / 2, x_of(k + 1) + BARW / 2, TRACKS[t] + SPOT_H / 2] }
      keepout = lambda do |xt, box|
        kx = STUB / 2 + R2B
        ky = M2_OVH + R2B
        yc = (box[1] + box[3]) / 2
        k = [xt - kx, yc - ky, xt + kx, yc + ky]
        hit = ->(b) { b[0] < k[2] && b[2] > k[0] && b[1] < k[3] && b[3] > k[1] }
        nodes = []
        edges = {}
        ncol.times do |j|
          TRACKS.each_index do |t|
            x = x_of(j)
            y = TRACKS[t]
            nodes << [:m2, j, t] if hit.call([x - M2PAD / 2, y - M2W / 2, x + M2PAD / 2, y + M2W / 2])
            if j + 1 < ncol && hit.call([x - M2W / 2, y - M2W / 2, x_of(j + 1) + M2W / 2, y + M2W / 2])
              edges[[[:m2, j, t], [:m2, j + 1, t]].sort] = true
            end
            if t + 1 < TRACKS.size && hit.call([x - M2W / 2, y - M2W / 2, x + M2W / 2, TRACKS[t + 1] + M2W / 2])
              edges[[[:m2, j, t], [:m2, j, t + 1]].sort] = true
            end
          end
        end
        [nodes, edges]
      end
      tracks_over = lambda do |box|
        lo = box[0] + VIA / 2 + V1_END
        hi = box[2] - VIA / 2 + -V1_END
        k0 = ((lo - M2_OFF).to_f / M2_PITCH).ceil
        (k0..).lazy.map { |k| M2_OFF + k * M2_PITCH }.take_while { |x| x <= hi }
              .select { |x| x - STUB / 2 >= EDGE_M2 && x + STUB / 2 <= c.width - EDGE_M2 }.to_a
      end
      cands = {}
      (p['pins'] || []).each do |net|
        l = []
        gate_pads = pads.select { |n, _, _| n == net }
        if gate_pads.any?
          gate_pads.each do |_, k, t|
            next unless [LOWER, UPPER].include?(t)
            box = pad_box.call(k, t)
            tracks_over.call(box).each { |xt| l << { box: box, t: t, xt: xt, own: nil } }
          end
        end
        if true
          [LOWER, UPPER].each do |t|
            (ncol - 1).times do |k|
              next if rt.owner[[:m1, k, t]] || rt.owner[[:m1, k + 1, t]]
              box = pad_box.call(k, t)
              tracks_over.call(box).each { |xt| l << { box: box, t: t, xt: xt, own: [k, t] } }
            end
          end
        end
        raise CellError, "#{c.name}: pin #{net} has no place for an accessible pad" if l.empty?
        l.each { |cd| cd[:ko] = keepout.call(cd[:xt], cd[:box]) }
        # try the pads nearest to the net's own terminals first (a poly-contact
        # pad before a pad of its own): the combinations are walked in order
        xs = terms[net].flatten(1).map { |_, j, _| x_of(j) }
        mid = xs.empty? ? 0 : xs.sum / xs.size
        cands[net] = l.each_with_index.sort_by do |cd, i|
          [cd[:own] ? 1 : 0, ((cd[:box][0] + cd[:box][2]) / 2 - mid).abs, i]
        end.map(&:first)
      end
      # pins must not share a block track, nor take neighbouring tracks on one gap track,
      # nor have overlapping own pads
      compatible = lambda do |sel|
        sel.combination(2).all? do |a, b|
          next false if a[:xt] == b[:xt]
          next false if a[:t] == b[:t] && (a[:xt] - b[:xt]).abs < STUB + R2B
          next false if a[:own] && b[:own] && a[:t] == b[:t] && (a[:own][0] - b[:own][0]).abs < 2
          next false if a[:own] && b[:own].nil? && a[:t] == b[:t] && a[:box][0] < b[:box][2] + M1B && b[:box][0] < a[:box][2] + M1B
          next false if b[:own] && a[:own].nil? && a[:t] == b[:t] && a[:box][0] < b[:box][2] + M1B && b[:box][0] < a[:box][2] + M1B
          true
        end
      end
      base0 = rt.owner.dup
      attempt = lambda do |sel|
        base = base0.dup
        tm = terms.transform_values(&:dup)
        blocked = {}
        sel.each do |net, cd|
          if cd[:own]
            k, t = cd[:own]
            base[[:m1, k, t]] = net
            base[[:m1, k + 1, t]] = net
            tm[net] << [[:m1, k, t], [:m1, k + 1, t]]
          end
          cd[:ko][0].each { |n| base[n] = "__pin_#{net}" }
          blocked.merge!(cd[:ko][1])
        end
        rt.block_edges = blocked
        rnets = tm.keys.reject { |n| rails.include?(n) }.select { |n| tm[n].size > 1 }
        order = rnets.sort_by { |n| [-tm[n].size, n] }
        rng = Random.new((ENV["GEN_SEED"] || p['seed'] || 7).to_i)
        best = nil
        (ENV['GEN_RESTARTS'] || p['restarts'] || 8).to_i.times do
          rt.reset(base)
          r, o = rt.route_all(order.to_h { |n| [n, tm[n]] })
          return [r, 0, tm] if r
          best = o if best.nil? || o < best
          order = order.shuffle(random: rng) # deterministic restarts
        end
        [nil, best, tm]
      end
      pnets = cands.keys
      # the combinations in order, one at a time (Array#product would build them all: with
      # five pins of a few dozen candidates each that is gigabytes)
      lists = pnets.map { |n| cands[n] }
      walk = lambda do |i, acc, &blk|
        next blk.call(acc.dup) if i == lists.size
        lists[i].each do |cd|
          acc.push(cd)
          walk.call(i + 1, acc, &blk) if compatible.call(acc)
          acc.pop
        end
      end
      combos = Enumerator.new { |y| walk.call(0, []) { |cs| y << cs } }
      tries = 0
      rounds = nil
      over = nil
      pick = nil
      # pin_skip: the combinations at the head of the walk that an earlier search found unroutable
      # (GEN_DEBUG prints how many were tried) are passed over. Each attempt builds its own
      # blockages and its own seeded restarts, so the wiring is the one the full walk finds; the
      # skipped attempts cost most of a cell's drawing time (sa13_fa_8t: 11 of 12, about 240 s).
      skip = (ENV['GEN_PIN_SKIP'] || p['pin_skip'] || 0).to_i
      combos.each do |cs|
        tries += 1
        break if tries > (ENV['GEN_PIN_TRIES'] || p['pin_tries'] || 400).to_i
        next if tries <= skip
        sel = pnets.zip(cs)
        r, o, tm = attempt.call(sel)
        over = o if over.nil? || o < over
        if r
          rounds = r
          pick = sel
          terms = tm
          break
        end
        if ENV['GEN_DRAW_FAILED'] # draws the last attempt (shorts and all) to check its geometry
          rounds = -1
          pick = sel
          terms = tm
        end
      end
      $stderr.puts "  GEN_DRAW_FAILED: drawing a wiring with #{over} shared grid points" if rounds == -1
      $stderr.puts "  #{c.name}: pin candidates #{cands.transform_values(&:size)}, #{tries} combinations tried" if ENV['GEN_DEBUG']
      over ||= 1_000_000
      return over if dry
      raise CellError, "#{c.name}: router failed (no conflict-free wiring found; #{over} shared grid points)" unless rounds

      # draw Metal1 bars
      ncol.times do |j|
        x = x_of(j)
        nn, pn = cols[j]
        # a short bar whose inner track no other net takes is drawn full
        # height (a lone short bar is below M1.d)
        nb = short && rt.owner[[:m1, j, 1]].nil? ? NBAR : nbar
        pb = short && rt.owner[[:m1, j, 4]].nil? ? PBAR : pbar
        nw = nb.equal?(SHORT_NBAR) && nn != 'VSS' ? SHORT_NBAR_W : BARW
        c.box(:metal1, x - nw / 2, nn == 'VSS' ? 0 : nb[0], x + nw / 2, nb[1]) if nn
        c.box(:metal1, x - BARW / 2, pb[0], x + BARW / 2, pn == 'VDD' ? H : pb[1]) if pn
      end
      shapes = Hash.new { |h, k| h[k] = [] }
      bar = ->(j, t) { ((short ? t.zero? : t <= 1) && cols[j][0]) || ((short ? t == 5 : t >= 4) && cols[j][1]) }
      m1y = ->(t) { short && INNER.include?(t) ? THIN_Y[t] : TRACKS[t] }
      half_h = lambda do |t|
        next SPOT_H / 2 if [LOWER, UPPER].include?(t)
        short && INNER.include?(t) ? THIN_H[t] / 2 : FREE_H / 2
      end
      spot = lambda do |net, j, t|
        x = x_of(j)
        y = m1y.call(t)
        hh = half_h.call(t)
        # a track-0 spot stops where the N bars start (M1.b to the VSS rail; V1.c 0.01 below the via)
        b = [x - BARW / 2, [y - hh, NBAR[0]].max, x + BARW / 2, y + hh]
        c.box(:metal1, *b)
        shapes[net] << [:metal1, b]
      end
      pads.each do |net, k, t|
        spot.call(net, k, t)
        spot.call(net, k + 1, t)
        b = [x_of(k), [TRACKS[t] - SPOT_H / 2, NBAR[0]].max, x_of(k + 1), TRACKS[t] + SPOT_H / 2]
        c.box(:metal1, *b)
      end
      m2_pad = lambda do |net, j, t|
        x = x_of(j)
        y = TRACKS[t]
        b = [x - M2PAD / 2, y - M2W / 2, x + M2PAD / 2, y + M2W / 2]
        c.box(:metal2, *b)
        shapes[net] << [:metal2, b]
      end
      ybar = ->(t) { t <= 1 ? nbar : (t >= 4 ? pbar : nil) }
      rt.edges_used.each do |net, edges|
        edges.each do |a, b|
          la, ja, ta = a
          lb, jb, tb = b
          next if la == :vk # via spacing claim, nothing to draw
          if la != lb # via
            j, t = ja, ta
            x = x_of(j)
            y = TRACKS[t]
            c.box(:via1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            shapes[net] << [:via1, [x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2]]
            m2_pad.call(net, j, t)
            spot.call(net, j, t) unless bar.call(j, t)
            if short && INNER.include?(t) # Metal1 patch around the via on a thin track
              pb = [x - BARW / 2, y - VIA / 2 - V1_ENC, x + BARW / 2, y + VIA / 2 + V1_ENC]
              pb[1] = [pb[1], THIN_Y[t] - THIN_H[t] / 2].min
              pb[3] = [pb[3], THIN_Y[t] + THIN_H[t] / 2].max
              c.box(:metal1, *pb)
              shapes[net] << [:metal1, pb]
            end
          elsif la == :m2
            x0, x1 = [x_of(ja), x_of(jb)].minmax
            y0, y1 = [TRACKS[ta], TRACKS[tb]].minmax
            bx = [x0 - M2W / 2, y0 - M2W / 2, x1 + M2W / 2, y1 + M2W / 2]
            c.box(:metal2, *bx)
            shapes[net] << [:metal2, bx]
          else # Metal1
            if ta == tb # horizontal on a gap track (or an inner track with short bars)
              spot.call(net, ja, ta)
              spot.call(net, jb, tb)
              x0, x1 = [x_of(ja), x_of(jb)].minmax
              bx = [x0, m1y.call(ta) - half_h.call(ta), x1, m1y.call(ta) + half_h.call(ta)]
              bx[1] = [bx[1], NBAR[0]].max if ta.zero? # M1.b to the VSS rail
              c.box(:metal1, *bx)
              shapes[net] << [:metal1, bx]
            else
              t0, t1 = [ta, tb].minmax
              bar0 = bar.call(ja, t0)
              bar1 = bar.call(ja, t1)
              next if bar0 && bar1 # inside a contact bar
              [[ja, t0, bar0], [ja, t1, bar1]].each { |j, t, isbar| spot.call(net, j, t) unless isbar }
              y0 = bar0 ? ybar.call(t0)[1] - LINK_INTO_BAR : m1y.call(t0)
              y1 = bar1 ? ybar.call(t1)[0] + LINK_INTO_BAR : m1y.call(t1)
              x = x_of(ja)
              bx = [x - BARW / 2, y0, x + BARW / 2, y1]
              c.box(:metal1, *bx)
              shapes[net] << [:metal1, bx]
            end
          end
        end
      end

      # pins: the pads whose block-track window was kept free
      pick.each do |net, cd|
        c.pin(net, *cd[:box])
        xt = cd[:xt]
        yc = (cd[:box][1] + cd[:box][3]) / 2
        via = [xt - VIA / 2, yc - VIA / 2, xt + VIA / 2, yc + VIA / 2]
        stub = [xt - STUB / 2, yc - M2W / 2, xt + STUB / 2, yc + M2W / 2]
        c.box(:via1, *via)
        c.pin(net, *stub, :metal2)
        shapes[net] << [:metal2, stub] << [:via1, via]
        shapes[net] << [:metal1, cd[:box]] if cd[:own]
      end
      pick.each { |_, cd| c.pin_extent(*cd[:box]) }

      # routing record for the tests (build/route/<cell>.json): wires per net
      # mkdir_p: cells are drawn in parallel (make -j), and a check-then-mkdir lost that race once
      # on a fresh clone (Errno::EEXIST stopped sa13_nand2_x1 in an 8-core CI run)
      dir = File.join(ROOT, 'build', 'route')
      FileUtils.mkdir_p(dir)
      rec = shapes.transform_values { |v| v.map { |l, b| { 'layer' => l.to_s, 'box' => b } } }
      File.write(File.join(dir, "#{c.name}.json"), JSON.pretty_generate(rec))
    end
  end
end
