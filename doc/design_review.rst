Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan.
They worked concrete cases by hand arithmetic and small numeric models. A second reading of the plan added
the cases R1 to R5. The table keeps each failing case, its severity, the fix taken into the design, the test
or run that covers it, and where it stands now. A case marked open is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
