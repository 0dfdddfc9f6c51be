/* ----------------------------------------------------------------------------
 * nolibrary.lib    test case: comments and no library group
 * ---------------------------------------------------------------------------- */

/* dr_and2_1 at tt */
